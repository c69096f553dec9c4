set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib spice.tcl]

set model_dir [file join /tmp junco-wake-tests [pid] model]
file mkdir $model_dir
set solver [file join $model_dir solver.vvp]
exec iverilog -g2012 -o $solver [file join $root model multiplier.sv] [file join $root model solver.sv]

# Parameter file of a multiplier: the keys given over defaults, and a reverse table.
proc multiplier_params {name keys reverse} {
    set values [dict merge [dict create stages 4 von_v 0.45 rd_ohm 2000 coupling_f 2e-12 node_cap_f 20e-15 \
        bottom_cap_f 18e-15 frequency_hz 915e6] $keys]
    set path [file join $::model_dir $name.txt]
    set handle [open $path w]
    dict for {key value} $values { puts $handle "$key $value" }
    puts $handle "reverse_count [expr {[llength $reverse] / 2}]"
    set k 0
    foreach {volts amps} $reverse {
        puts $handle "reverse_v_$k $volts\nreverse_a_$k $amps"
        incr k
    }
    close $handle
    return $path
}

proc solve {path arguments} {
    return [spice::figures [exec vvp -n $::solver +params=$path {*}$arguments]]
}

# KNOWN REVERSE TERM
# A flat reverse branch of 0.1 uA flows whenever the diode is reversed, which is for cos(theta)
# below c = Vout/(2N Vd). Over a cycle it averages I0 (pi - acos c)/pi, and the carrier puts
# Vd I0 sqrt(1 - c^2)/pi into it.
case solver_reverse_power_adds {
    set path [multiplier_params flat {} {0.0 1e-7 5.0 1e-7}]
    set figures [solve $path {+vout=1.5 +iload=2e-6}]
    set vd [spice::get $figures vd_v]
    set c [expr {1.5 / (2 * 4 * $vd)}]
    set pi [expr {acos(-1)}]
    expect_near [spice::get $figures leak_a] [expr {1e-7 * ($pi - acos($c)) / $pi}] 2e-10 "mean reverse current"
    expect_near [spice::get $figures reverse_w] [expr {$vd * 1e-7 * sqrt(1 - $c * $c) / $pi}] 1e-10 "reverse power"
    expect {[spice::get $figures reverse_w] > 0} "reverse power adds"
    set pin [spice::get $figures pin_w]
    expect_near $pin [expr {8 * ([spice::get $figures forward_w] + [spice::get $figures reverse_w])}] [expr {1e-5 * $pin}] "pin power"
}

# Forward branch alone, from x = (Von - Vbias)/Vd: the solver must deliver the load exactly, and
# the pin amplitude is the node amplitude over the coupling divider.
case solver_forward_current_known {
    set path [multiplier_params forward {} {0.0 0.0 5.0 0.0}]
    set figures [solve $path {+vout=1.5 +iload=2e-6}]
    set vd [spice::get $figures vd_v]
    set x [expr {(0.45 + 1.5 / 8) / $vd}]
    set pi [expr {acos(-1)}]
    expect_near [expr {$vd / ($pi * 2000) * (sqrt(1 - $x * $x) - $x * acos($x))}] 2e-6 1e-9 "forward current"
    expect_near [spice::get $figures forward_w] [expr {$vd * $vd / (2 * $pi * 2000) * (acos($x) - $x * sqrt(1 - $x * $x))}] 1e-11 "forward power"
    expect_near [spice::get $figures reverse_w] 0.0 1e-15 "no reverse branch"
    expect_near [spice::get $figures vrf_v] [expr {$vd * (2e-12 + 20e-15) / 2e-12}] 1e-6 "pin amplitude"
}

# A reverse branch that outgrows the forward one: no amplitude delivers the load, the solver says
# so and still gives the highest current that it met.
case solver_reports_no_solution_with_its_peak {
    set path [multiplier_params steep {} {0.0 0.0 1.2 0.0 1.5 1e-3}]
    set output [exec vvp -n $::solver +params=$path +vout=1.5 +iload=100e-6]
    expect {[string match *error:* $output]} "no solution"
    set figures [spice::figures $output]
    expect {[spice::get $figures peak_a] > 10e-6 && [spice::get $figures peak_a] < 100e-6} "peak below the load"
    expect {![dict exists $figures pin_dbm]} "no input power"
}

case solver_rejects_garbled_parameters {
    set descending [multiplier_params descending {} {0.1 1e-9 0.05 2e-9}]
    expect_error {exec vvp -n $::solver +params=$descending}
    expect_error {exec vvp -n $::solver +params=[file join $::model_dir missing.txt]}
    set garbled [multiplier_params garbled {rd_ohm 2k} {0.0 0.0 5.0 0.0}]
    expect_error {exec vvp -n $::solver +params=$garbled}
    set short [multiplier_params short {} {0.0 0.0 5.0 0.0}]
    set handle [open $short a]
    puts $handle "stages"
    close $handle
    expect_error {exec vvp -n $::solver +params=$short}
    set nostage [file join $::model_dir nostage.txt]
    set handle [open $nostage w]
    puts $handle "von_v 0.45"
    close $handle
    expect_error {exec vvp -n $::solver +params=$nostage}
}
