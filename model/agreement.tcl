set model [file dirname [file normalize [info script]]]
set root [file dirname $model]
set here [file join $root bench]
source [file join $model diode.tcl]
source [file join $here lnet.tcl]

set dir [file join $root build model [pid]]
file mkdir $dir
set vout 1.5
set iload [expr {$vout / 150e3}]

# CELL AS NETLISTED
set netlist [spice::netlist]
set stages [llength [regexp -all -inline {\mXxcc[0-9]+\M} $netlist]]
if {$stages < 1
    || ![regexp -nocase -line {^Xxd1a \S+ \S+ \S+ (\S+) sky130_fd_pr__nfet_01v8_lvt (.*)$} $netlist -> body_net device]
    || ![regexp -nocase {\mL=([0-9.]+)} $device -> diode::length]
    || ![regexp -nocase {\mW=([0-9.]+)} $device -> width]
    || ![regexp -nocase {\mnf=([0-9]+)} $device -> diode::fingers]
    || ![regexp -nocase -line {^Xxcc1 \S+ \S+ sky130_fd_pr__cap_mim_m3_1 W=([0-9.]+) L=([0-9.]+)} $netlist -> cap_w cap_l]} {
    puts stderr "no multiplier stages in $::env(SIGNOFF_NETLIST)"
    exit 1
}
set body [expr {$body_net eq "pump1" ? "cathode" : "anode"}]

# Pump-side well capacitors as the cell writes them, typical value times the corner's scale.
set wells [regexp -all -inline -nocase -line {^cwell[0-9]+a \S+ pump[0-9]+ '([0-9.e+-]+)\*sw_pw_dnw_cj} $netlist]
if {$body eq "cathode" && [llength $wells] != 2 * $stages} {
    puts stderr "the netlist has [expr {[llength $wells] / 2}] pump-side well capacitors for $stages stages"
    exit 1
}
set well 0.0
foreach {line value} $wells { set well [expr {$well + $value / $stages}] }

# DIODE FIT
if {[catch {
    set header [spice::header]
    set data [diode::characterise $dir $header $width 1.0 $well $body]
    lassign [dict get $data sweep] volts currents
    # Fit over the peak currents of a conduction angle near 60 degrees at the load. The line
    # through the low currents misses the exponential knee and finds no solution at all.
    lassign [diode::fit $volts $currents [expr {3 * $iload}] [expr {15 * $iload}]] von rd
    diode::write_reverse [file join $dir reverse.txt] $volts $currents
} message]} {
    puts stderr "diode fit failed: $message"
    exit 1
}
puts "von_v = $von"
puts "rc_ohm = $rd"
puts "stages = $stages"

# CLASS-C SOLVER
set node_cap [expr {[dict get $data anode_cap] + [dict get $data cathode_cap] + [dict get $data well_cap]}]
lassign [diode::bottom_plate $cap_w] bottom_area bottom_edge
set bottom_cap [expr {$bottom_area + $bottom_edge}]
set solver [file join $dir solver.vvp]
if {[catch {
    exec iverilog -g2012 -o $solver [file join $root model multiplier.sv]
    set output [exec vvp -n $solver +von=$von +rd=$rd +leak_file=[file join $dir reverse.txt] \
        +coupling=[expr {2.04e-15 * $cap_w * $cap_l}] +node_cap=$node_cap +bottom_cap=$bottom_cap \
        +stages=$stages +vout=$vout +iload=$iload +freq=915e6]
} message]} {
    puts stderr "solver failed: $message"
    exit 1
}
if {[regexp -line {^error: .*$} $output line]} {
    puts stderr "solver: $line"
    exit 1
}
set model [spice::figures $output]
set pin_model [spice::get $model pin_dbm]
puts "pin_model_dbm = $pin_model"

# TRANSISTOR SEARCH
# The rail is held at 1.5 V through 10 ohm and the pin amplitude is bisected until the rail takes
# the load current. This skips the slow charge of the output capacitor. The net current peaks a
# little above the solution and falls beyond it, so the bracket stays within 10 % above it.
set low [expr {[spice::get $model vrf_v] * 0.8}]
set high [expr {[spice::get $model vrf_v] * 1.1}]
set state [macro::even_split $stages $vout xm]
if {[catch {
    lassign [lnet::pin_run $dir $header $netlist $state $high 600e-9 100 $vout] current impedance power
    if {$current < $iload} {
        error "even $high V at the pins gives only $current A"
    }
    set found $power
    for {set k 0} {$k < 7} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        lassign [lnet::pin_run $dir $header $netlist $state $middle 600e-9 100 $vout] current impedance power
        if {$current < $iload} { set low $middle } else { set high $middle; set found $power }
    }
} message]} {
    puts stderr "transistor search failed: $message"
    exit 1
}
set pin_spice [eff::dbm $found]
puts "pin_spice_dbm = $pin_spice"
puts "error_db = [expr {abs($pin_model - $pin_spice)}]"
