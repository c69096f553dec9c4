source [file normalize [file join [file dirname [info script]] .. model diode.tcl]]
set wells_script [file normalize [file join [file dirname [info script]] .. layout multiplier_wells.tcl]]

proc wells_of {case {rail {}}} {
    global wells_script
    set out [file join [pwd] build tests wells_[pid].spice]
    file mkdir [file dirname $out]
    exec tclsh $wells_script {*}$case $out {*}$rail
    set handle [open $out]
    set text [read $handle]
    close $handle
    file delete $out
    set values [dict create]
    set diodes [dict create]
    set npns [dict create]
    foreach line [split $text \n] {
        if {[regexp {^Xdiode_(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_01v8_lvt (.*)$} $line -> name drain gate source body params]} {
            expect {$name eq $body && $source eq $body && $drain eq $gate} "diode on its own well, got '$line'"
            dict set diodes $name $params
        }
        if {[regexp {^Cwell_(\S+) (\S+) (\S+) (\S+)$} $line -> name tie net value]} {
            expect {$name eq $net} "capacitor named after its net"
            dict set values $net $value
        }
        if {[regexp {^Xnpn_(\S+) (\S+) (\S+) (\S+) (\S+) (?:sky130_fd_pr__npn_05v5_W1p00L1p00|junco_npn_dc) (.*)$} $line -> name collector base emitter substrate params]} {
            expect {$name eq $base} "npn named after its base, got '$line'"
            dict set npns $name [list $collector $emitter $substrate $params]
        }
    }
    return [list $text $values $diodes $npns]
}

# The two-stage case with its diodes at another length, which widens the p-wells and leaves the
# anode diffusion as it is.
proc long_case {length} {
    set path [file join [pwd] build tests long_[pid].spice]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [string map [list l=0.35 l=$length] [spice::read_file [case_file multiplier_two_stage.spice]]]
    close $handle
    return $path
}

# The two-stage chain runs on a 0.40 V rail, because its step of half the rail forward-biases each
# hold well against the hold node below. A pump well's deep n-well is on its stage's hold node, so
# it sits half a step (0.10 V) below it, and a hold well sits a step (0.20 V) above its own. Hand
# values from the kit's pw2dn law on a 3.16 x 6.81 um p-well (9/0.35 um, two fingers):
# 21.52 um2 x 0.3824 fF/um2 x (1 + V/0.58758)^-0.33982 + 19.94 um x 0.3743 fF/um x
# (1 + V/0.5348)^-0.23357, 14.97 fF at 0.10 V and 17.81 fF at -0.20 V. The deep n-wells' sidewall
# is 28.18 um x 0.81664 fF/um x (1 + V/0.5348)^-0.20024 a well: two on hold1 at 0.20 V, 43.19 fF,
# one on vrect at 0.40 V, 20.58 fF, and none for the well on vss. The view with the npn copy
# carries them all.
case wells_whole_beside_the_npn_copy {
    lassign [wells_of "-copy [case_file multiplier_two_stage.spice]" 0.4] text values
    expect {[lsort [dict keys $values]] eq {hold1 pump1 pump2 vrect}} "every well, got [dict keys $values]"
    expect_near [dict get $values pump1] 14.97e-15 0.02e-15 "pump1 at 0.10 V"
    expect_near [dict get $values hold1] 17.81e-15 0.02e-15 "hold1 at 0.20 V forward"
    expect {[regexp -line {^Cwell_pump1 hold1 pump1 } $text]} "pump1's junction to hold1"
    expect {[regexp -line {^Cwell_pump2 vrect pump2 } $text]} "pump2's junction to vrect"
    expect {[regexp -line {^Cwell_hold1 vss hold1 } $text]} "hold1's junction to vss"
    expect {[regexp -line {^Cwell_vrect hold1 vrect } $text]} "vrect's junction to hold1"
    expect {[regexp -line {^Cdnwell_hold1 hold1 vss 4.3189e-14$} $text]} "sidewalls on hold1"
    expect {[regexp -line {^Cdnwell_vrect vrect vss 2.0578e-14$} $text]} "sidewall on vrect"
    expect {![regexp -line {^Cdnwell_vss } $text]} "no sidewall on vss"
    expect {[string first "Cw0 rf vss 2.2e-14" $text] >= 0} "Magic's capacitors kept"
    expect {[string last "\n.ends" $text] > [string last "Cwell_" $text]} "wells inside the subcircuit"
    expect {[regexp -line "^\\.include \\S+/junco_npn_dc.spice$" $text]} "copy of the npn included"
    expect {[regexp -all -line {^Xnpn_\S+ .* junco_npn_dc } $text] == 4} "npns on the copy"
}

# Beside the kit's npn, whose cjc of 1.305 x 17.33 fF x (1 + V/0.58758)^-0.33982 is 21.4 fF at
# 0.10 V and 24.4 fF at -0.20 V, no well junction is left to add, and its cjs stands for the deep
# n-wells' sidewall.
case kit_npn_carries_the_narrow_wells {
    lassign [wells_of [case_file multiplier_two_stage.spice] 0.4] text values
    expect {[dict size $values] == 0} "no well capacitor beside the npns, got [dict keys $values]"
    expect {![regexp -line {^Cdnwell_} $text]} "no sidewall beside the npns"
    expect {[string first ".include" $text] < 0} "nothing included"
    expect {[regexp -all -line {^Xnpn_\S+ .* sky130_fd_pr__npn_05v5_W1p00L1p00 } $text] == 4} "kit npns"
}

# Each well's npn: collector on the deep n-well's node, base on the well, emitter on the anode,
# substrate on vss, scaled to the 1.305 um2 anode strip, on the copy that the view includes.
case npn_on_every_well {
    lassign [wells_of [case_file multiplier_two_stage.spice] 0.4] text values diodes npns
    expect {[lsort [dict keys $npns]] eq {hold1 pump1 pump2 vrect}} "one npn a well, got [dict keys $npns]"
    expect {[dict get $npns pump1] eq {hold1 vss vss {m=1.305 mult=1.305}}} "pump1: [dict get $npns pump1]"
    expect {[dict get $npns hold1] eq {vss pump1 vss {m=1.305 mult=1.305}}} "hold1: [dict get $npns hold1]"
    expect {[dict get $npns pump2] eq {vrect hold1 vss {m=1.305 mult=1.305}}} "pump2: [dict get $npns pump2]"
    expect {[dict get $npns vrect] eq {hold1 pump2 vss {m=1.305 mult=1.305}}} "vrect: [dict get $npns vrect]"
    expect {[string last "\n.ends" $text] > [string last "Xnpn_" $text]} "npns inside the subcircuit"
    set copy [lindex [wells_of "-copy [case_file multiplier_two_stage.spice]" 0.4] 0]
    expect {[string first ".include" $copy] < [string first ".subckt" $copy]} "copy included ahead of the subcircuit"
}

# The two fingers of each well become one device with the schematic's diffusion: the inner
# strip (1.305 um2) on the anode and the two outer strips (2.61 um2) on the cathode.
case fingers_join_on_each_well {
    lassign [wells_of [case_file multiplier_two_stage.spice] 0.4] text values diodes
    expect {[lsort [dict keys $diodes]] eq {hold1 pump1 pump2 vrect}} "one device a well, got [dict keys $diodes]"
    expect {[dict get $diodes pump1] eq "w=9 l=0.35 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16"} "merged pump1: [dict get $diodes pump1]"
    expect {[dict get $diodes vrect] eq "w=9 l=0.35 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16"} "merged vrect: [dict get $diodes vrect]"
    expect {[regexp -all -line {^X[0-9]+ .*nfet} $text] == 0} "no finger left apart"
    expect {[regexp -all -line {^X[0-9]+ .*cap_mim_m3_1} $text] == 4} "capacitors kept"
}

case wells_follow_the_rail {
    set low [lindex [wells_of "-copy [case_file multiplier_two_stage.spice]" 0.4] 1]
    set high [lindex [wells_of "-copy [case_file multiplier_two_stage.spice]" 0.3] 1]
    expect {[dict get $low pump1] < [dict get $high pump1] - 0.1e-15} "more reverse bias on a higher rail"
}

# Without the npns every well keeps the same drawn junction.
case no_npn_view_keeps_the_drawn_wells {
    lassign [wells_of "-no-npn [case_file multiplier_two_stage.spice]" 0.4] text values diodes npns
    expect {[dict size $npns] == 0} "no npn, got [dict keys $npns]"
    expect {[string first ".include" $text] < 0} "no copy of the npn included"
    expect_near [dict get $values pump1] 14.97e-15 0.02e-15 "pump1 at 0.10 V"
}

case wells_refuse_what_they_cannot_read {
    expect_error { wells_of [file join [pwd] no_such_netlist.spice] }
    expect_error { wells_of [case_file multiplier_garbled.spice] }
    expect_error { wells_of [case_file multiplier_two_stage.spice] -1 }
    expect_error { wells_of [case_file multiplier_two_stage.spice] 1.4 }
}
