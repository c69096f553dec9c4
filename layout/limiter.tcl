# Limiter of junco-wake, drawn with the kit's device generators

drc off
snap internal
file mkdir build/layout
load limiter -silent

# Every terminal drops a metal2 stub to a metal3 track of its net in the channel below the
# devices. The divider's inner joints use a second channel above the resistor array.
set pitch 0.8
set channel_top -1.5
set top_nets {}
array set connections {}

proc box_um {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc track_y {net} {
    global tracks channel_top pitch
    return [expr {$channel_top - $pitch * [lsearch -exact $tracks $net]}]
}

proc upper_y {net} {
    global top_nets top_channel pitch
    return [expr {$top_channel + $pitch * [lsearch -exact $top_nets $net]}]
}

# Stub from a via1 at (x, y) down to the net's track, or up to the upper channel.
proc stub {net x y {upper 0}} {
    global connections
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    if {$upper} {
        set yt [upper_y $net]
        rect metal2 [expr {$x - 0.08}] $y [expr {$x + 0.08}] $yt
    } else {
        set yt [track_y $net]
        rect metal2 [expr {$x - 0.08}] $yt [expr {$x + 0.08}] $y
    }
    rect via2 [expr {$x - 0.185}] [expr {$yt - 0.185}] [expr {$x + 0.185}] [expr {$yt + 0.185}]
    lappend connections($net) $x
}

# Tap of a guard ring to its net, through li, mcon and metal1.
proc ring_tie {net x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    stub $net $x $y
}

proc generate {type name x y args} {
    box_um $x $y $x $y
    magic::gencell sky130::$type $name {*}$args
}

# MOS with nf = 1, boundary's lower left at (x, 0): drain on the left, source on the right,
# gate from the lower poly contact. A gate too short for a stub between drain and source is
# brought out on metal1 beyond the source.
proc mos {type name w l drain gate source x} {
    generate sky130_fd_pr__$type $name $x 0 w $w l $l nf 1 guard 1
    set margin [expr {[string match pfet* $type] ? 0.83 : 0.785}]
    set bar [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    set cx [expr {$x + $l / 2.0 + 0.715}]
    set cy [expr {$w / 2.0 + $margin}]
    set offset [expr {$l / 2.0 + 0.145}]
    set yd [expr {$w >= 1 ? $cy - $w / 2.0 + 0.2 : $cy}]
    stub $drain [expr {$cx - $offset}] $yd
    stub $source [expr {$cx + $offset}] $yd
    set yg [expr {$cy - $w / 2.0 - $bar}]
    set xg $cx
    if {$l < 1} {
        set xg [expr {$cx + $offset + 0.705}]
        rect metal1 [expr {$cx}] [expr {$yg - 0.115}] [expr {$xg + 0.16}] [expr {$yg + 0.115}]
    }
    rect via1 [expr {$xg - 0.16}] [expr {$yg - 0.155}] [expr {$xg + 0.16}] [expr {$yg + 0.135}]
    set yt [track_y $gate]
    rect metal2 [expr {$xg - 0.08}] $yt [expr {$xg + 0.08}] $yg
    rect via2 [expr {$xg - 0.185}] [expr {$yt - 0.185}] [expr {$xg + 0.185}] [expr {$yt + 0.185}]
    global connections
    lappend connections($gate) $xg
    return [list $cx [expr {$x + $l + 1.43}]]
}

# Neighbours keep their rings 0.28 um apart, joined on li along the bottom.
set gap 0.45
proc next_to {right} {
    global gap
    set left [expr {$right + $gap}]
    rect locali [expr {$right - 0.085}] -0.085 [expr {$left + 0.085}] 0.085
    return $left
}

# TRACKS
set tracks {vss vrect vref ib_lim ref_ok tap d3 bp n1 out hold d1 d2 d5 j1 j2 j3 j4 j5 j6}

# NFETS
# One tie for each group of rings.
set x 0
set first [mos nfet_01v8_lvt mn4 2 8 n1 n1 vss $x]
ring_tie vss [expr {[lindex $first 0] - 2}] 0
set x [lindex $first 1]
foreach {type name w l d g s} {
    nfet_01v8_lvt mn5 2 8 out n1 vss
    nfet_01v8_lvt mn8 2 0.5 out hold vss
    nfet_01v8 mn3 0.42 16 bp out vss
    nfet_01v8 mn7 0.42 8 hold ref_ok vss
    nfet_01v8 mn9 4 1 hold d3 vss
    nfet_01v8 mn6 40 0.5 vrect out vss
} {
    set x [lindex [mos $type $name $w $l $d $g $s [next_to $x]] 1]
}

# PFETS
# Input pair in common centroid, one dummy at each end.
set x [expr {$x + 3}]
set first [mos pfet_01v8_lvt mp1 1 4 bp bp vrect $x]
ring_tie vrect [expr {[lindex $first 0] - 1.07}] 0
set x [lindex $first 1]
foreach {name w l d g s} {
    mp2 5 4 ib_lim bp vrect
    mp5 0.42 4 hold ref_ok vrect
    mpd1 4 4 vrect vrect vrect
    mp3a 4 4 n1 tap ib_lim
    mp4a 4 4 out vref ib_lim
    mp4b 4 4 out vref ib_lim
    mp3b 4 4 n1 tap ib_lim
    mpd2 4 4 vrect vrect vrect
} {
    set x [lindex [mos pfet_01v8_lvt $name $w $l $d $g $s [next_to $x]] 1]
}

# DIVIDER
# Six units of four 490 um segments in the order 123456654321123456654321, with a dummy at each
# end. Segment k of a unit alternates its joints between bottom and top.
set xr [expr {$x + 3}]
set length 490
generate sky130_fd_pr__res_xhigh_po_0p35 rdiv $xr 0 w 0.35 l $length nx 26 guard 1
set cyr [expr {$length / 2.0 + 2.645}]
set bottom [expr {$cyr - $length / 2.0 - 1.84}]
set top [expr {$cyr + $length / 2.0 + 1.84}]
set top_channel [expr {2 * $cyr + 1.5}]
set top_nets {u1 u2 u3 u4 u5 u6 w1 w2 w3 w4 w5 w6 dummy}
set nodes {vrect d1 d2 d3 tap d5 vss}
set order {1 2 3 4 5 6 6 5 4 3 2 1 1 2 3 4 5 6 6 5 4 3 2 1}
array set seen {}
foreach unit $order position [lrange {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24} 0 end] {
    set sx [expr {$xr + 0.74 + 0.83 * $position}]
    set k [incr seen($unit)]
    switch $k {
        1 {stub [lindex $nodes [expr {$unit - 1}]] $sx $bottom; stub u$unit $sx $top 1}
        2 {stub u$unit $sx $top 1; stub j$unit $sx $bottom}
        3 {stub j$unit $sx $bottom; stub w$unit $sx $top 1}
        4 {stub w$unit $sx $top 1; stub [lindex $nodes $unit] $sx $bottom}
    }
}
foreach position {0 25} {
    set sx [expr {$xr + 0.74 + 0.83 * $position}]
    stub vss $sx $bottom
    stub dummy $sx $top 1
}
rect locali [expr {$xr - 0.6}] -0.085 $xr 0.085
ring_tie vss [expr {$xr - 0.45}] 0

# The dummies' upper track reaches vss down the left side of the array.
set xd [expr {$xr - 1.2}]
set yu [upper_y dummy]
rect via2 [expr {$xd - 0.185}] [expr {$yu - 0.185}] [expr {$xd + 0.185}] [expr {$yu + 0.185}]
set yt [track_y vss]
rect metal2 [expr {$xd - 0.08}] $yt [expr {$xd + 0.08}] $yu
rect via2 [expr {$xd - 0.185}] [expr {$yt - 0.185}] [expr {$xd + 0.185}] [expr {$yt + 0.185}]
lappend connections(vss) $xd
lappend connections(dummy) $xd

# CAPACITORS
# One row above the devices. Each plate's metal4 runs straight down to its track.
set x 0
set ycap 46
foreach {name side top_net bottom_net} {
    c1a 16 tap vrect
    c1b 16 tap vrect
    c2 15.6 tap vss
    c3 26.9 out vrect
} {
    generate sky130_fd_pr__cap_mim_m3_1 $name $x $ycap w $side l $side
    set half [expr {$side / 2.0}]
    set cx [expr {$x + $half + 0.93}]
    set cy [expr {$ycap + $half + 0.2}]
    foreach net [list $top_net $bottom_net] xv [list [expr {$cx - $half / 2}] [expr {$cx + $half + 0.67}]] \
        width {1.0 0.48} {
        set yt [track_y $net]
        rect metal4 [expr {$xv - $width / 2}] $yt [expr {$xv + $width / 2}] [expr {$cy - $half + 0.5}]
        rect via3 [expr {$xv - 0.2}] [expr {$yt - 0.2}] [expr {$xv + 0.2}] [expr {$yt + 0.2}]
        lappend connections($net) $xv
    }
    set x [expr {$x + $side + 5}]
}

# TRACKS AND PORTS
set left -2
foreach net $tracks {
    set xs $connections($net)
    if {$net in {vss vrect vref ib_lim ref_ok}} {
        lappend xs $left
    }
    set y [track_y $net]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
}
foreach net $top_nets {
    set xs $connections($net)
    set y [upper_y $net]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
}
set index 0
foreach net {vrect vss vref ib_lim ref_ok} {
    set y [track_y $net]
    box_um [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$left + 0.2}] [expr {$y + 0.2}]
    label $net c metal3
    port make [incr index]
}

# OUTPUT
select top cell
cd build/layout

gds write limiter
quit -noprompt
