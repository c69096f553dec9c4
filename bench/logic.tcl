# wake_ctrl beside the model in Icarus, on the RTL and on the gate netlist of the transistor runs

set root [pwd]
source [file join $root bench lib icarus.tcl]
source [file join $root model blocks.tcl]
source [file join $root bench trim.tcl]

if {[llength $argv] == 1} {
    set dir [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    puts stderr "usage: logic.tcl DIR (or run under signoff)"
    exit 2
}
file mkdir $dir
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set bench [list [file join $root bench logic_tb.sv] [file join $root model multiplier.sv] [file join $root model junco_wake.sv]]

# The gate view is the Yosys netlist that the transistor runs use. The kit's functional models
# give each cell a delay of 1 ns.
set views [dict create \
    rtl [list [list [file join $root rtl wake_ctrl.sv]] {}] \
    gate [list [list [file join $root build logic wake_ctrl.v] [file join $cells primitives.v] \
        [file join $cells sky130_fd_sc_hd.v]] {-DFUNCTIONAL -DUNIT_DELAY=#1}]]

if {[catch {
    # MODEL PARAMETERS
    # The multiplier is fitted on the view with the npn copy, on which bench/lnet.inc was designed.
    # The kit npn's junction capacitances in the views that signoff simulates detune that network,
    # and the field at -10 dBm then brings almost nothing, which the sensitivity rows judge.
    set blocks::multiplier_view [file join build layout multiplier multiplier_dc.spice]
    set code [trim::search [file join $dir trim]]
    puts "trim_code = $code"
    set params [blocks::characterise [file join $dir blocks] $code]

    # RUNS
    set totals [dict create failures 0 unknown_outputs 0]
    dict for {view setup} $views {
        lassign $setup sources options
        set compiled [file join $dir $view.vvp]
        icarus::compile $compiled [concat $bench $sources] $options
        set output [icarus::run $compiled [file join $dir $view.log] [list +params=$params]]
        set counts [icarus::tally $output]
        dict for {name value} $counts {
            puts "${view}_$name = $value"
        }
        foreach name {failures unknown_outputs} {
            dict incr totals $name [dict get $counts $name]
        }
        foreach {-> name value} [regexp -all -line -inline {^(\w+_us) = (\S+)$} $output] {
            puts "${view}_$name = $value"
        }
        foreach line [regexp -all -line -inline {^FAIL .*$} $output] {
            puts "$view: $line"
        }
    }
} message]} {
    puts stderr "logic bench: $message"
    exit 1
}

# FIGURES
puts "failures = [dict get $totals failures]"
puts "unknown_outputs = [dict get $totals unknown_outputs]"
