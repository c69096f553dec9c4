# Field step at 0 dBm from an empty cstore, whole macro on transistors through the L-network

set root [pwd]
source [file join $root bench lib spice.tcl]
source [file join $root bench lib macro.tcl]
source [file join $root bench lib step.tcl]

set dir $env(SIGNOFF_DIR)
set prf_dbm [expr {[info exists env(SIGNOFF_PRF_DBM)] ? $env(SIGNOFF_PRF_DBM) : 0}]
set total [expr {[info exists env(SIGNOFF_STOP_US)] ? $env(SIGNOFF_STOP_US) * 1e-6 : 48e-6}]

# SEGMENTS
# One run of 48 us would take far longer than 10 minutes, so the step is run in segments of
# 2745 carrier cycles (3 us, about 5 minutes), each started from the node voltages and coil
# current where the last one stopped. Every segment starts at a zero crossing of the carrier.
# Output is interpolated on a 10 ns grid, which keeps the full state of each segment small,
# while the time step stays at 1/40 of a period.
set period $macro::period
set cycles [expr {[info exists env(SIGNOFF_CYCLES)] ? $env(SIGNOFF_CYCLES) : 2745}]
set length [expr {$cycles * $period}]
set step [expr {$period / 40.0}]
set probes {vrect vreg rst_n xdut.ref_ok xdut.vref xdut.xlim.out xdut.xlim.hold}

proc report {names points offset figures} {
    global probes
    set columns [step::columns $names [concat time $probes]]
    foreach probe $probes {
        set end($probe) [lindex $points end [dict get $columns $probe]]
    }
    set end_us [expr {($offset + [lindex $points end [dict get $columns time]]) * 1e6}]
    puts [format "to %6.2f us: rail %.4f to %.4f V, at the end rail %.4f vreg %.4f rst_n %.3f ref_ok %.3f vref %.4f gate %.4f hold %.3f" \
        $end_us [dict get $figures rail_min] [dict get $figures rail_max] $end(vrect) $end(vreg) \
        $end(rst_n) $end(xdut.ref_ok) $end(xdut.vref) $end(xdut.xlim.out) $end(xdut.xlim.hold)]
    return [array get end]
}

set circuit [join [list [spice::header] [spice::netlist] [macro::includes] [macro::instance] \
    [macro::trim_straps 8] "vpd pd_drive 0 dc 0" "rpd pd_drive pd 1k"] \n]
set watts [expr {1e-3 * pow(10.0, $prf_dbm / 10.0)}]
set peak [expr {sqrt(8.0 * 50.0 * $watts)}]
set state {}
set coil 0
set offset 0
set figures [dict create]

# RESUMING
# A stopped run goes on from the raw files of its finished segments, listed in order in
# SIGNOFF_RESUME. Their figures are taken again, and the last one's end is the new start.
if {[info exists env(SIGNOFF_RESUME)]} {
    foreach path $env(SIGNOFF_RESUME) {
        lassign [step::read_raw $path] names points
        set figures [step::scan $figures $names $points $offset]
        array set end [report $names $points $offset $figures]
        lassign [step::end_state $names $points] state coil
        set offset [expr {$offset + [lindex $points end [lsearch -exact $names time]]}]
    }
}

set segment 0
while {$offset < $total - 0.5 * $length} {
    set name segment$segment
    set deck "* field step, segment $segment\n$circuit\n[step::network $coil]\n"
    append deck "vcarrier gen 0 dc 0 sin(0 $peak 915meg)\nrsource gen src 50\nxnet src rf 0 lnet\n"
    dict for {node value} $state {
        if {$node ne "gen"} {
            append deck ".ic v($node)=$value\n"
        }
    }
    append deck ".options reltol=1e-4 interp\n.control\nset filetype=ascii\n"
    append deck "tran 10n $length 0 $step uic\nwrite $name.raw\n.endc\n.end\n"
    spice::run $dir $name $deck
    lassign [step::read_raw [file join $dir $name.raw]] names points
    lassign [step::end_state $names $points] state coil
    set figures [step::scan $figures $names $points $offset]
    array set end [report $names $points $offset $figures]
    set offset [expr {$offset + $length}]
    incr segment
}

puts "rail_peak_v = [dict get $figures rail_peak]"
# An event that never came prints -1.
foreach {name key} {rail_peak_us rail_peak_time ref_ok_us ref_ok_time hold_release_us release_time} {
    set time [dict get $figures $key]
    puts "$name = [expr {$time < 0 ? -1 : $time * 1e6}]"
}
puts "hold_release_rail_v = [dict get $figures release_rail]"
puts "rail_end_v = $end(vrect)"
puts "vreg_end_v = $end(vreg)"
