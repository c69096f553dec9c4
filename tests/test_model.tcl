set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib spice.tcl]

set model_dir [file join /tmp junco-wake-tests [pid] model]
file mkdir $model_dir
set solver [file join $model_dir solver.vvp]
exec iverilog -g2012 -o $solver [file join $root model multiplier.sv]

proc solve {arguments} {
    return [spice::figures [exec vvp -n $::solver {*}$arguments]]
}

# KNOWN REVERSE TERM
# A flat reverse branch of 0.1 uA flows whenever the diode is reversed, which is for cos(theta)
# below c = Vout/(2N Vd). Over a cycle it averages I0 (pi - acos c)/pi, and the carrier puts
# Vd I0 sqrt(1 - c^2)/pi into it.
case solver_reverse_power_adds {
    set flat [file join $::model_dir flat.txt]
    set handle [open $flat w]
    puts $handle "0.0 1e-7\n5.0 1e-7"
    close $handle
    set figures [solve [list +von=0.45 +rd=2000 +leak_file=$flat +stages=4 +vout=1.5 +iload=2e-6 +coupling=2e-12 +node_cap=20e-15 +bottom_cap=18e-15]]
    set vd [spice::get $figures vd_v]
    set c [expr {1.5 / (2 * 4 * $vd)}]
    set pi [expr {acos(-1)}]
    expect_near [spice::get $figures leak_a] [expr {1e-7 * ($pi - acos($c)) / $pi}] 2e-10 "mean reverse current"
    expect_near [spice::get $figures reverse_w] [expr {$vd * 1e-7 * sqrt(1 - $c * $c) / $pi}] 1e-10 "reverse power"
    expect {[spice::get $figures reverse_w] > 0} "reverse power adds"
    set pin [spice::get $figures pin_w]
    expect_near $pin [expr {8 * ([spice::get $figures forward_w] + [spice::get $figures reverse_w])}] [expr {1e-5 * $pin}] "pin power"
}

# Forward branch alone, from x = (Von - Vbias)/Vd: the solver must deliver the load exactly.
case solver_forward_current_known {
    set figures [solve {+von=0.45 +rd=2000 +stages=4 +vout=1.5 +iload=2e-6}]
    set vd [spice::get $figures vd_v]
    set x [expr {(0.45 + 1.5 / 8) / $vd}]
    set pi [expr {acos(-1)}]
    expect_near [expr {$vd / ($pi * 2000) * (sqrt(1 - $x * $x) - $x * acos($x))}] 2e-6 1e-9 "forward current"
    expect_near [spice::get $figures forward_w] [expr {$vd * $vd / (2 * $pi * 2000) * (acos($x) - $x * sqrt(1 - $x * $x))}] 1e-11 "forward power"
    expect_near [spice::get $figures reverse_w] 0.0 1e-15 "no reverse branch"
}

case solver_rejects_garbled_reverse_table {
    set garbled [file join $::model_dir garbled.txt]
    set handle [open $garbled w]
    puts $handle "0.1 1e-9\n0.05 2e-9"
    close $handle
    expect {[string match *error:* [exec vvp -n $::solver +leak_file=$garbled]]} "descending table"
    expect {[string match *error:* [exec vvp -n $::solver +leak_file=[file join $::model_dir missing.txt]]]} "missing table"
    expect {[string match *error:* [exec vvp -n $::solver +stages=0]]} "no stages"
}
