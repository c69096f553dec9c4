set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib spice.tcl]

set timing_dir [file join /tmp junco-wake-tests [pid] timing]
file mkdir $timing_dir
set timing_image [file join $timing_dir wake.vvp]
exec iverilog -g2012 -o $timing_image [file join $root model multiplier.sv] [file join $root model junco_wake.sv] \
    [file join $root model wake_tb.sv] [file join $root rtl wake_ctrl.sv]

# KNOWN WAKE
# No load, boost of 10 uA into 10 pF (1 V/us), vreg_hi at 0.8 V after 0.2 us, so boost ends at
# 1.0 us with vreg at 1.0 V. vreg then approaches 1.2 V with 1 us and passes the 1.1 V release
# after ln 2 us; the POR follows 0.1 us later, and the wake takes 1.793 us. After the pulse
# vreg stays at 1.2 V without load, so the POR's 0.5 us start decides. Without the field the
# rail falls at 10 mV/us, vreg follows it, and the POR drops at its 1.0 V rail, not at its
# 0.9 V assert level.
case timing_model_known_wake {
    set figures [spice::figures [exec vvp -n $::timing_image +params=[case_file model_timing.txt] +rail_v=1.5]]
    expect_near [spice::get $figures boost_vreg_v] 1.0 0.005 "vreg when boost ends"
    expect_near [spice::get $figures wake_us] 1.793 0.02 "wake"
    expect_near [spice::get $figures release_vreg_v] 1.1 0.01 "vreg at release"
    expect_near [spice::get $figures pulse_release_us] 0.5 0.01 "release after the pulse"
    expect {[spice::get $figures pulse_releases] == 1} "one release after the pulse"
    expect_near [spice::get $figures assert_vreg_v] 1.0 0.005 "vreg at the rail's reset"
}

# POWER-GOOD LEVEL
# The same wake with the power-good level at 1.15 V, above the 1.1 V release, and almost no charge:
# vreg passes the level after ln 4 us, so the wake takes 2.486 us and vreg is 1.155 V at the
# release. With a charge of 0.01 V us the comparator decides 0.707 us later (x - 1 + exp(-x) = 0.2
# in units of the 1 us approach), so the wake takes 3.193 us and vreg is 1.178 V at the release.
# A level of 0.8 V, below the release, leaves the 1.793 us above. With vref 50 mV low at the
# enable and recovering with 1 us, fb reads 0.1 V of vreg high at first (ratio 0.5), and the
# release comes at 2.283 us with vreg at 1.145 V. With fb leading vreg by a gain of 1.1 that decays
# with 1 us, the release comes at 1.96 us with vreg at 1.123 V (numerical solutions). A level of
# 1.18 V is passed after ln 10 us (wake 3.403 us), and with vref 10 mV low while rst is high it
# acts as 1.16 V, passed after ln 5 us (wake 2.709 us, vreg 1.164 V at the release).
proc timing_good_level {level charge {changes {}}} {
    set text [spice::read_file [case_file model_timing.txt]]
    set path [file join $::timing_dir good_${level}_${charge}_[llength $changes].txt]
    set text [regsub -line {^por_good_v .*$} $text "por_good_v $level"]
    foreach {key value} $changes {
        set text [regsub -line "^$key .*\$" $text "$key $value"]
    }
    set handle [open $path w]
    puts $handle [regsub -line {^por_good_vs .*$} $text "por_good_vs $charge"]
    close $handle
    return [spice::figures [exec vvp -n $::timing_image +params=$path +rail_v=1.5]]
}
case timing_model_good_level {
    set figures [timing_good_level 1.15 1e-12]
    expect_near [spice::get $figures wake_us] 2.486 0.02 "wake"
    expect_near [spice::get $figures release_vreg_v] 1.155 0.005 "vreg at release"
    set figures [timing_good_level 1.15 1e-8]
    expect_near [spice::get $figures wake_us] 3.193 0.02 "wake with charge"
    expect_near [spice::get $figures release_vreg_v] 1.178 0.003 "vreg at release with charge"
    set figures [timing_good_level 0.8 1e-12]
    expect_near [spice::get $figures wake_us] 1.793 0.02 "wake below the release"
    set figures [timing_good_level 1.15 1e-12 {ref_dip_v 0.05}]
    expect_near [spice::get $figures wake_us] 2.283 0.02 "wake with vref low"
    expect_near [spice::get $figures release_vreg_v] 1.145 0.003 "vreg at release with vref low"
    set figures [timing_good_level 1.18 1e-12]
    expect_near [spice::get $figures wake_us] 3.403 0.02 "wake at 1.18 V"
    set figures [timing_good_level 1.18 1e-12 {ref_hold_v 0.01}]
    expect_near [spice::get $figures wake_us] 2.709 0.02 "wake with vref low while rst is high"
    expect_near [spice::get $figures release_vreg_v] 1.164 0.003 "vreg at release with vref low while rst is high"
    set figures [timing_good_level 1.15 1e-12 {fb_gain 1.1}]
    expect_near [spice::get $figures wake_us] 1.96 0.02 "wake with fb leading"
    expect_near [spice::get $figures release_vreg_v] 1.123 0.003 "vreg at release with fb leading"
}

# SLEW WITH RST HIGH
# The known wake with the held approach limited to 50 mV/us: vreg climbs from 1.0 V at boost's end
# (1.0 us) and passes the 1.1 V release 2 us later, so the wake takes 3.1 us and vreg is 1.105 V
# when the POR follows.
case timing_model_held_slew {
    set figures [timing_good_level 0.8 1e-12 {ldo_held_slew_v_s 5e4}]
    expect_near [spice::get $figures wake_us] 3.1 0.02 "wake at the slew"
    expect_near [spice::get $figures release_vreg_v] 1.105 0.003 "vreg at release at the slew"
}

# With rst high the approach aims at a peak of 1.4 V instead of 1.2 V. With 1 us it passes the
# 1.1 V release after ln 4/3 us, so the wake takes 1.388 us and vreg is 1.129 V at the release.
case timing_model_held_peak {
    set figures [timing_good_level 0.8 1e-12 {ldo_held_peak_v 1.4}]
    expect_near [spice::get $figures wake_us] 1.388 0.02 "wake toward the peak"
    expect_near [spice::get $figures release_vreg_v] 1.129 0.005 "vreg at release toward the peak"
}

# A copy of the parameter file with one change, which the model must refuse.
proc timing_variant {name text} {
    set path [file join $::timing_dir $name.txt]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

case timing_model_rejects_garbled_parameters {
    set text [spice::read_file [case_file model_timing.txt]]
    set variants [list \
        missing_key [regsub -line {^boost_a .*$} $text {}] \
        garbled [regsub -line {^ldo_slow_tau_s .*$} $text {ldo_slow_tau_s 1u}] \
        no_held [regsub -line {^ldo_held_tau_s .*$} $text {}] \
        no_slew [regsub -line {^ldo_held_slew_v_s .*$} $text {}] \
        no_peak [regsub -line {^ldo_held_peak_v .*$} $text {}] \
        no_good [regsub -line {^por_good_v .*$} $text {}] \
        no_charge [regsub -line {^por_good_vs .*$} $text {}] \
        no_lead [regsub -line {^fb_tau_s .*$} $text {}] \
        no_dip [regsub -line {^ref_dip_tau_s .*$} $text {}] \
        no_hold [regsub -line {^ref_hold_v .*$} $text {}] \
        unfraction [regsub -line {^ldo_held_fraction .*$} $text {ldo_held_fraction 1.5}] \
        swapped [string map {"por_release_v 1.1" "por_release_v 0.8"} $text]]
    foreach {name variant} $variants {
        set path [timing_variant $name $variant]
        expect_error {exec vvp -n $::timing_image +params=$path +rail_v=1.5}
    }
    expect_error {exec vvp -n $::timing_image +rail_v=1.5}
}
