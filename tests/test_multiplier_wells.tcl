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
        if {[regexp {^Xnpn_(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__npn_05v5_W1p00L1p00 (.*)$} $line -> name collector base emitter substrate params]} {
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

# Every deep n-well is on its stage's hold node (vrect for the last), so a pump well sits half a
# step, 0.35 V, below its deep n-well in this two-stage chain on 1.40 V and a hold well has no
# junction. Hand values from the kit's pw2dn law on a 3.16 x 6.81 um p-well (9/0.35 um, two
# fingers): 21.52 um2 x 0.3824 fF/um2 x (1 + V/0.58758)^-0.33982 + 19.94 um x 0.3743 fF/um x
# (1 + V/0.5348)^-0.23357, 13.66 fF at 0.35 V. The npn on 1.305 um2 of anode carries
# 1.305 x 17.33 fF x (1 + V/0.58758)^-0.33982, 19.30 fF, so no capacitor is added.
case npn_carries_the_narrow_wells {
    lassign [wells_of [case_file multiplier_two_stage.spice]] text values
    expect {[dict size $values] == 0} "no well capacitor beside the npns, got [dict keys $values]"
    expect {[string first "Cw0 rf vss 2.2e-14" $text] >= 0} "Magic's capacitors kept"
}

# At L = 2 um the p-well is 6.46 x 6.81 um (43.99 um2, 26.54 um): 14.35 + 8.83 = 23.19 fF at
# 0.35 V against the npn's 19.30 fF, so 3.89 fF is added between each pump node and its deep n-well.
case wells_beyond_the_npn {
    lassign [wells_of [long_case 2]] text values
    expect {[lsort [dict keys $values]] eq {pump1 pump2}} "pump wells only, got [dict keys $values]"
    expect_near [dict get $values pump1] 3.89e-15 0.05e-15 "pump1 at 0.35 V"
    expect_near [dict get $values pump2] 3.89e-15 0.05e-15 "pump2 at 0.35 V"
    expect {[regexp -line {^Cwell_pump1 hold1 pump1 } $text]} "pump1's junction to hold1"
    expect {[regexp -line {^Cwell_pump2 vrect pump2 } $text]} "pump2's junction to vrect"
    expect {[string last "\n.ends" $text] > [string last "Cwell_" $text]} "wells inside the subcircuit"
}

# Each well's npn: collector on the deep n-well's node, base on the well, emitter on the anode,
# substrate on vss, scaled to the 1.305 um2 anode strip.
case npn_on_every_well {
    lassign [wells_of [case_file multiplier_two_stage.spice]] text values diodes npns
    expect {[lsort [dict keys $npns]] eq {hold1 pump1 pump2 vrect}} "one npn a well, got [dict keys $npns]"
    expect {[dict get $npns pump1] eq {hold1 vss vss {m=1.305 mult=1.305}}} "pump1: [dict get $npns pump1]"
    expect {[dict get $npns hold1] eq {hold1 pump1 vss {m=1.305 mult=1.305}}} "hold1: [dict get $npns hold1]"
    expect {[dict get $npns pump2] eq {vrect hold1 vss {m=1.305 mult=1.305}}} "pump2: [dict get $npns pump2]"
    expect {[dict get $npns vrect] eq {vrect pump2 vss {m=1.305 mult=1.305}}} "vrect: [dict get $npns vrect]"
    expect {[string last "\n.ends" $text] > [string last "Xnpn_" $text]} "npns inside the subcircuit"
}

# The two fingers of each well become one device with the schematic's diffusion: the inner
# strip (1.305 um2) on the anode and the two outer strips (2.61 um2) on the cathode.
case fingers_join_on_each_well {
    lassign [wells_of [case_file multiplier_two_stage.spice]] text values diodes
    expect {[lsort [dict keys $diodes]] eq {hold1 pump1 pump2 vrect}} "one device a well, got [dict keys $diodes]"
    expect {[dict get $diodes pump1] eq "w=9 l=0.35 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16"} "merged pump1: [dict get $diodes pump1]"
    expect {[dict get $diodes vrect] eq "w=9 l=0.35 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16"} "merged vrect: [dict get $diodes vrect]"
    expect {[regexp -all -line {^X[0-9]+ .*nfet} $text] == 0} "no finger left apart"
    expect {[regexp -all -line {^X[0-9]+ .*cap_mim_m3_1} $text] == 4} "capacitors kept"
}

case wells_follow_the_rail {
    lassign [wells_of [long_case 2] 2.8] text values
    expect {[dict get $values pump1] < 3.89e-15 - 0.1e-15} "more reverse bias on a 2.8 V rail"
}

# Without the npns each pump well keeps its whole drawn junction, 13.66 fF at 0.35 V.
case no_npn_view_keeps_the_drawn_wells {
    lassign [wells_of "-no-npn [case_file multiplier_two_stage.spice]"] text values diodes npns
    expect {[dict size $npns] == 0} "no npn, got [dict keys $npns]"
    expect {[lsort [dict keys $values]] eq {pump1 pump2}} "pump wells only, got [dict keys $values]"
    expect_near [dict get $values pump1] 1.3656e-14 0.01e-14 "pump1 at 0.35 V"
}

case wells_refuse_what_they_cannot_read {
    expect_error { wells_of [file join [pwd] no_such_netlist.spice] }
    expect_error { wells_of [case_file multiplier_garbled.spice] }
    expect_error { wells_of [case_file multiplier_two_stage.spice] -1 }
}
