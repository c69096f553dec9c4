source [file join [file dirname [info script]] .. model diode.tcl]

# SYNTHETIC DIODE
# Von 0.45 V and Rd 800 ohm above turn-on, an exponential reverse branch of 50 mV a decade-e.
proc synthetic {von rd} {
    set volts {}
    set currents {}
    for {set k -180} {$k <= 180} {incr k} {
        set v [expr {$k * 0.005}]
        if {$v >= $von} {
            set i [expr {($v - $von) / $rd}]
        } elseif {$v < 0} {
            set i [expr {-1e-9 * exp((-$v - 0.6) / 0.05)}]
        } else {
            set i 0.0
        }
        lappend volts $v
        lappend currents $i
    }
    return [list $volts $currents]
}

case fit_recovers_von_and_rd {
    lassign [synthetic 0.45 800] volts currents
    lassign [diode::fit $volts $currents 10e-6 80e-6] von rd
    expect_near $von 0.45 1e-6 von
    expect_near $rd 800 1e-3 rd
}

case fit_tracks_a_second_diode {
    lassign [synthetic 0.3 1600] volts currents
    lassign [diode::fit $volts $currents 10e-6 80e-6] von rd
    expect_near $von 0.3 1e-6 von
    expect_near $rd 1600 1e-3 rd
}

case fit_needs_points_in_window {
    lassign [synthetic 0.45 800] volts currents
    expect_error { diode::fit $volts $currents 1 2 }
}

case fit_rejects_unequal_lists {
    expect_error { diode::fit {0.1 0.2 0.3} {1e-6 2e-6} 0 1 }
}

case leakage_reads_reverse_branch {
    lassign [synthetic 0.45 800] volts currents
    lassign [diode::leakage $volts $currents 0.6] current slope
    expect_near $current 1e-9 1e-12 current
    expect_near $slope 0.05 1e-3 slope
}

case leakage_rejects_forward_side {
    lassign [synthetic 0.45 800] volts currents
    expect_error { diode::leakage [lreverse $volts] [lreverse $currents] -0.6 }
}

case interpolate_outside_table {
    expect_error { diode::interpolate {0 1 2} {0 1 2} 3 }
    expect_near [diode::interpolate {0 1 2} {0 10 40} 1.5] 25 1e-9 interpolated
    expect_near [diode::interpolate {2 1 0} {40 10 0} 0.5] 5 1e-9 descending
}

case garbled_sweep_fails {
    expect_error { diode::read_sweep [case_file multiplier_garbled_sweep.txt] }
    expect_error { diode::read_sweep [case_file multiplier_missing_sweep.txt] }
}

# Sweep from -0.2 V to 0.1 V: the reverse branch comes out from the smallest bias up, with signs
# turned, and a forward-running current in it reads as zero.
case reverse_branch_known_answer {
    set path [file join [pwd] build tests reverse.txt]
    file mkdir [file dirname $path]
    diode::write_reverse $path {-0.2 -0.1 0.0 0.1} {-3e-9 1e-12 0.0 5e-6}
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    expect {[llength $lines] == 2} "two reverse points"
    lassign [lindex $lines 0] v0 i0
    lassign [lindex $lines 1] v1 i1
    expect_near $v0 0.1 1e-12 "first bias"
    expect_near $i0 0.0 1e-15 "forward-running current"
    expect_near $v1 0.2 1e-12 "second bias"
    expect_near $i1 3e-9 1e-15 "reverse current"
}

case reverse_branch_rejects_bad_sweeps {
    set path [file join [pwd] build tests reverse.txt]
    expect_error { diode::write_reverse $path {-0.2 -0.1} {1e-9} }
    expect_error { diode::write_reverse $path {0.0 0.1} {0.0 1e-6} }
    expect_error { diode::write_reverse $path {-0.2 x} {1e-9 2e-9} }
    expect_error { diode::write_reverse $path {} {} }
}

# PLAIN CAPACITANCES
# 32 x 32 um of metal3: 1024 x 12.37 aF plus 128 um x 40.99 aF, about 17.9 fF.
case bottom_plate_known {
    lassign [diode::bottom_plate 32] area edge
    expect_near $area 12.667e-15 1e-18 "area part"
    expect_near $edge 5.247e-15 1e-18 "edge part"
    expect_error { diode::bottom_plate 0 }
    expect_error { diode::bottom_plate x }
}

# W = 14 um, two fingers: 3.16 x 9.31 um as drawn, 29.42 um2 and 24.94 um of p-well, 20.0 fF near
# zero bias and 14.5 fF at 1.34 V, and less capacitance at more reverse bias.
case well_capacitance_known {
    set diode::length 0.35
    lassign [diode::well_cap 14 0.0583 2] area edge
    expect_near [expr {$area + $edge}] 20.01e-15 0.05e-15 "near the rail"
    lassign [diode::well_cap 14 1.3417 2] area edge
    expect_near [expr {$area + $edge}] 14.47e-15 0.05e-15 "near vss"
    expect_near [diode::pump_bias 1 12 1.4 rail] 1.34167 1e-5 "first pump node"
    expect_near [diode::pump_bias 12 12 1.4 rail] 0.05833 1e-5 "last pump node"
    expect_near [diode::pump_bias 1 12 1.4 hold] 0.05833 1e-5 "first pump node on its hold node"
    expect_near [diode::pump_bias 7 14 2.8 hold] 0.1 1e-5 "half a step of another chain"
    expect_error { diode::well_cap 14 -0.3 2 }
}

case corner_expression {
    expect {[diode::corner_value 1.083e-14 sw_pw_dnw_cj 3.824e-4] eq "{1.0830e-14*sw_pw_dnw_cj/0.0003824}"}
}

# VERTICAL NPN
# W = 9 um, two fingers: the anode is the inner 4.5 x 0.29 um strip, 1.305 um2 over the model's
# 1 um2 emitter. With the body on the anode the emitter is the two outer strips, 2.61 um2.
case npn_scale_from_the_diffusion {
    set diode::length 0.35
    expect_near [diode::npn_scale 9 cathode 2] 1.305 1e-9 "anode strip"
    expect_near [diode::npn_scale 9 anode 2] 2.61 1e-9 "cathode strips"
    expect_near [diode::npn_scale 14 cathode 2] 2.03 1e-9 "wider anode strip"
}

# The drawn well whole: 11.60 fF at 1.05 V reverse on the 9/0.35 um device's 21.52 um2 and
# 19.94 um, and 16.78 fF at one step (0.1167 V) forward. Beside the kit's npn, whose cjc is
# 1.305 x 17.33 fF x (1 + 1.05/0.58758)^-0.33982 = 15.97 fF, nothing is left, and beside the copy
# the drawn well stands.
case well_beside_the_npn {
    expect_near [diode::npn_cjc 1.305 1.05] 15.97e-15 0.02e-15 "npn cjc"
    expect_near [diode::npn_cjs 1.305 1.40] 21.09e-15 0.02e-15 "npn cjs"
    expect {[diode::well_beyond_npn 9 1.05 2] == 0.0} "narrow well covered by the kit's npn"
    set diode::npn_kind copy
    expect_near [diode::well_beyond_npn 9 1.05 2] 11.60e-15 0.02e-15 "drawn well beside the copy"
    set diode::npn_kind kit
    set diode::length 0.35
    expect_near [diode::well_total 9 1.05 2] 11.60e-15 0.02e-15 "reverse"
    expect_near [diode::well_total 9 -0.11667 2] 16.78e-15 0.02e-15 "one step forward"
    set diode::with_npn 0
    expect_near [diode::well_total 9 1.05 2] 11.60e-15 0.02e-15 "without the npn"
    set diode::with_npn 1
    expect_error { diode::well_total 9 -0.4 2 }
}

# Mean node voltages on a 1.40 V rail of 12 stages, and the wells' bias against their deep n-wells.
case node_volts_and_well_bias {
    expect_near [diode::node_volts hold3 12 1.4] 0.35 1e-12 "hold3"
    expect_near [diode::node_volts pump3 12 1.4] 0.29167 1e-5 "pump3"
    expect_near [diode::node_volts vrect 12 1.4] 1.4 1e-12 "vrect"
    expect_near [diode::well_bias pump3 12 1.4 below] 0.05833 1e-5 "pump well half a step below"
    expect_near [diode::well_bias hold3 12 1.4 below] -0.11667 1e-5 "hold well a step above"
    expect_near [diode::well_bias pump3 12 1.4 rail] 1.10833 1e-5 "pump well on the rail"
    expect_error { diode::node_volts rf 12 1.4 }
}

# The npn sits on the deep n-well pin with its base on the body and emitter on the other end.
case subckt_carries_the_npn {
    set diode::length 0.35
    set diode::fingers 2
    set text [diode::subckt 9 cathode]
    expect {[regexp -line {^\.subckt junco_diode anode cathode well$} $text]} "deep n-well pin"
    expect {[regexp -line {^xq well cathode anode 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=1.305 mult=1.305$} $text]} "npn line: $text"
    expect {[string first ".include" $text] < 0} "the kit's npn needs no include"
    set diode::npn_kind copy
    set text [diode::subckt 9 cathode]
    set diode::npn_kind kit
    expect {[regexp -line {^xq well cathode anode 0 junco_npn_dc m=1.305 mult=1.305$} $text]} "copy's line: $text"
    expect {[regexp -line "^\\.include [diode::npn_model_path]$" $text]} "copy of the npn included"
    expect {[regexp -line {^xq well anode cathode 0 .* m=2.61 } [diode::subckt 9 anode]]} "body on the anode"
    set diode::with_npn 0
    expect {[string first npn [diode::subckt 9 cathode]] < 0} "no npn when off"
    set diode::with_npn 1
    set diode::tie rail
    expect {[regexp -line {^vwell well 0 dc 0.7$} [diode::deck "* header" 9 1.0]]} "deep n-well mid-chain on the rail"
    set diode::tie below
    expect {[regexp -line {^vwell well 0 dc 0.0$} [diode::deck "* header" 9 1.0]]} "deep n-well on the cathode"
}

# N = 12: (2N - 1)/2 = 11.5 collector currents more than the anode current; a collector current
# that runs the other way adds nothing.
case chain_current_weights_the_collector {
    set chain [diode::chain_currents {-1e-6 -2e-6 3e-6} {0.1e-6 0.2e-6 -1e-9} 12 rail]
    expect_near [lindex $chain 0] -2.15e-6 1e-12 "first point"
    expect_near [lindex $chain 1] -4.3e-6 1e-12 "second point"
    expect_near [lindex $chain 2] 3e-6 1e-12 "forward point"
    expect_near [lindex [diode::chain_currents {-1e-6} {0.1e-6} 4 rail] 0] -1.35e-6 1e-12 "four stages"
    expect_error { diode::chain_currents {-1e-6 0} {0.1e-6} 12 rail }
    expect_error { diode::chain_currents {-1e-6} {0.1e-6} 0 rail }
}

# Wells on the hold nodes: half a collector current more than the anode current, at any count.
case chain_current_on_hold_nodes {
    expect_near [lindex [diode::chain_currents {-1e-6} {0.1e-6} 12 hold] 0] -1.05e-6 1e-12 "twelve stages"
    expect_near [lindex [diode::chain_currents {-1e-6} {0.1e-6} 4 hold] 0] -1.05e-6 1e-12 "four stages"
    expect_error { diode::chain_currents {-1e-6} {0.1e-6} 12 substrate }
}

# Second diode's deep n-well on the hold node below: half a collector current less.
case chain_current_below {
    expect_near [lindex [diode::chain_currents {-1e-6} {0.1e-6} 12 below] 0] -0.95e-6 1e-12 "twelve stages"
}

case tie_nets {
    expect {[diode::tie_net pump3 12 hold] eq "hold3"} "pump well on the stage's hold node"
    expect {[diode::tie_net hold3 12 hold] eq "hold3"} "hold well on its own node"
    expect {[diode::tie_net pump12 12 hold] eq "vrect"} "last pump well on the rail"
    expect {[diode::tie_net pump3 12 rail] eq "vrect"} "every well on the rail"
    expect {[diode::tie_net pump3 12 below] eq "hold3"} "pump well on the stage's hold node"
    expect {[diode::tie_net hold3 12 below] eq "hold2"} "hold well on the node below"
    expect {[diode::tie_net hold1 12 below] eq "vss"} "first hold well on vss"
    expect {[diode::tie_net vrect 12 below] eq "hold11"} "last hold well on hold11"
    expect {[diode::tie_net pump12 12 below] eq "vrect"} "last pump well on the rail"
    expect_error { diode::tie_net rf 12 hold }
    expect_error { diode::tie_net hold3 12 substrate }
}

case sweep_with_collector_column {
    set path [file join [pwd] build tests sweep3.txt]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "v-sweep id ic"
    for {set k 0} {$k < 12} {incr k} { puts $handle "[expr {-0.1 * $k}] [expr {-1e-9 * $k}] [expr {1e-10 * $k}]" }
    close $handle
    lassign [diode::read_sweep $path] volts currents collectors
    expect {[llength $collectors] == 12} "collector column read"
    expect_near [lindex $collectors 3] 3e-10 1e-16 "collector value"
    set handle [open $path a]
    puts $handle "-1.2 -1e-8"
    close $handle
    expect_error { diode::read_sweep $path }
}
