set wells_script [file normalize [file join [file dirname [info script]] .. layout multiplier_wells.tcl]]

proc wells_of {case {rail {}}} {
    global wells_script
    set out [file join [pwd] build tests wells_[pid].spice]
    file mkdir [file dirname $out]
    exec tclsh $wells_script $case $out {*}$rail
    set handle [open $out]
    set text [read $handle]
    close $handle
    file delete $out
    set values [dict create]
    set diodes [dict create]
    foreach line [split $text \n] {
        if {[regexp {^Xdiode_(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_01v8_lvt (.*)$} $line -> name drain gate source body params]} {
            expect {$name eq $body && $source eq $body && $drain eq $gate} "diode on its own well, got '$line'"
            dict set diodes $name $params
        }
        if {[regexp {^Cwell_(\S+) vrect (\S+) (\S+)$} $line -> name net value]} {
            expect {$name eq $net} "capacitor named after its net"
            dict set values $net $value
        }
    }
    return [list $text $values $diodes]
}

# Hand values from the kit's pw2dn law on a 3.16 x 6.81 um p-well (9/0.35 um, two fingers):
# 21.52 um2 x 0.3824 fF/um2 x (1 + V/0.58758)^-0.33982 + 19.94 um x 0.3743 fF/um x (1 + V/0.5348)^-0.23357.
case wells_at_each_node_bias {
    lassign [wells_of [case_file multiplier_two_stage.spice]] text values
    expect {[dict size $values] == 3} "three wells off the rail, got [dict keys $values]"
    expect_near [dict get $values pump1] 1.1600e-14 0.01e-14 "pump1 at 1.05 V"
    expect_near [dict get $values hold1] 1.2442e-14 0.01e-14 "hold1 at 0.70 V"
    expect_near [dict get $values pump2] 1.3656e-14 0.01e-14 "pump2 at 0.35 V"
    expect {![dict exists $values vrect]} "the last well sits on the rail"
    expect {[string first "Cw0 rf vss 2.2e-14" $text] >= 0} "Magic's capacitors kept"
    expect {[string last "\n.ends" $text] > [string last "Cwell_" $text]} "wells inside the subcircuit"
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

case wells_grow_towards_the_rail {
    lassign [wells_of [case_file multiplier_two_stage.spice]] text values
    expect {[dict get $values pump1] < [dict get $values hold1] && [dict get $values hold1] < [dict get $values pump2]}
}

case wells_follow_the_rail {
    lassign [wells_of [case_file multiplier_two_stage.spice] 2.8] text values
    expect {[dict get $values pump1] < 1.1600e-14 - 0.1e-14} "more reverse bias on a 2.8 V rail"
}

case wells_refuse_what_they_cannot_read {
    expect_error { wells_of [file join [pwd] no_such_netlist.spice] }
    expect_error { wells_of [case_file multiplier_garbled.spice] }
    expect_error { wells_of [case_file multiplier_two_stage.spice] -1 }
}
