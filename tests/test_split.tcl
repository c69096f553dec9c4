set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib spice.tcl]
source [file join $root bench lib split.tcl]

# METERING
case split_meters_every_rail_pin {
    lassign [split::meter [spice::read_file [case_file split_top.spice]] {vrect vreg}] text pins
    expect {$pins eq {xldo vrect xldo vreg xpor vrect xpor vreg}} "pins $pins"
    expect {[string first "xldo vrect_xldo vss vref ib trim0 trim1 trim2 trim3 vreg_xldo ldo" $text] >= 0} "ldo rewired"
    expect {[string first "vxpor_vreg vreg vreg_xpor dc 0" $text] >= 0} "por meter"
    expect {[string first "cw_vreg vreg vss 30f" $text] >= 0} "a plain capacitor is left alone"
    expect {[regexp -all {\mvrect_xldo\M} $text] == 2} "one rewired pin and one meter"
}

case split_needs_the_top_level {
    expect_error {split::meter [spice::read_file [case_file split_no_top.spice]] {vrect}}
    expect_error {split::meter [spice::read_file [case_file split_top.spice]] {vdd}}
    expect_error {split::meter "* empty" {vrect}}
    expect_error {split::meter [spice::read_file [case_file split_missing.spice]] {vrect}}
}

# CURRENTS
# The LDO feeds vreg, so its share is its rail pin less what leaves its vreg pin.
case split_sums_each_block {
    set values {iq_xldo_vrect_a 2.1e-06 iq_xldo_vreg_a -2.04e-06 iq_xpor_vrect_a 8e-08 iq_xpor_vreg_a 3e-08}
    set currents [split::currents $values {xldo vrect xldo vreg xpor vrect xpor vreg}]
    expect_near [dict get $currents xldo] 60.0 0.01 "ldo"
    expect_near [dict get $currents xpor] 110.0 0.01 "por"
    set reversed [split::currents $values {xpor vreg xpor vrect xldo vreg xldo vrect}]
    expect_near [dict get $reversed xldo] 60.0 0.01 "ldo, pins in the other order"
}

case split_currents_must_be_there {
    expect_error {split::currents {iq_xldo_vrect_a 2.1e-06} {xldo vrect xldo vreg}}
    expect_error {split::currents {iq_xldo_vrect_a 2.1e-06x} {xldo vrect}}
}
