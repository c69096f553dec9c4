# CELL SIZES
# These must equal the schematic in cells/multiplier.sch.
set stages 12
set width 9.0            ;# diode width, every finger together
set fingers 2
set length 0.35
set coupling 20.0        ;# coupling capacitor side, bottom plate on rf
set holding 30.0         ;# holding capacitor side, bottom plate on vss

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/multiplier"}]
file delete -force $out
file mkdir $out
cd $out
drc off
snap internal

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Square via of the given side centred on a point, with its metals around it.
proc via {kind x y {side 0.4} {pad 0.8}} {
    set half [expr {$side / 2.0}]
    set rim [expr {$pad / 2.0}]
    switch $kind {
        via1 {set layers {m1 m2}}
        via2 {set layers {m2 m3}}
        via3 {set layers {m3 m4}}
        mcon {set layers {li m1}}
    }
    foreach layer $layers {
        rect $layer [expr {$x - $rim}] [expr {$y - $rim}] [expr {$x + $rim}] [expr {$y + $rim}]
    }
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# m2 up to m4 on one point
proc stack {x y} {
    via via2 $x $y
    via via3 $x $y
}

# GEOMETRY OF THE KIT'S NFET
# The generator puts its guard ring on the cell boundary, diffusion strips at a pitch of L + 0.29 um
# starting 0.57 um in, and gate contacts 0.16 um above the strips.
set finger_width [expr {$width / $fingers}]
set pitch [expr {$length + 0.29}]
set device_w [expr {1.14 + $fingers * $pitch}]
set device_h [expr {$finger_width + 1.57}]
set strip_bottom 0.785
set strip_top [expr {0.785 + $finger_width}]
proc strip_x {k} {
    global pitch
    return [expr {0.57 + $k * $pitch}]
}
set bar_up [expr {$strip_bottom + 0.75 * $finger_width}]
set bar_low [expr {$strip_bottom + 0.25 * $finger_width}]
set bar_left -1.0
set bar_right [expr {$device_w + 1.0}]

# Deep n-well 1.4 um beyond the device, the least that keeps the n-well ring 1.03 um inside
# it clear of the guard ring; the ring reaches 0.4 um further out.
set tub_margin 1.4
set tub_w [expr {$device_w + 2 * $tub_margin}]

# DIODE
# Diode-connected nfet_01v8_lvt in its own p-well: gate and odd (inner) strips are the anode,
# even strips and the guard ring the cathode. The bar heights are set by the caller, because the
# two diodes of a stage run their anode and cathode bars at swapped heights.
proc diode {name anode_y cathode_y} {
    global width fingers length finger_width strip_top strip_bottom device_w device_h tub_margin bar_left bar_right
    load $name
    box 0 0 0 0
    set params [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults]
    dict set params w $finger_width
    dict set params l $length
    dict set params nf $fingers
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xdevice {*}$params

    # gate to the inner strips, with a bar on the lower gate contacts too, which are below
    # metal1's minimum area on their own
    set gate_low [expr {$strip_top + 0.16}]
    set gate_high [expr {$gate_low + 0.23}]
    set gate_right [expr {0.735 + ($fingers - 1) * ($length + 0.29) + $length - 0.04}]
    rect m1 0.735 $gate_low $gate_right $gate_high
    rect m1 0.735 0.395 $gate_right 0.625
    for {set k 1} {$k < $fingers} {incr k 2} {
        set x [strip_x $k]
        rect m1 [expr {$x - 0.115}] $strip_top [expr {$x + 0.115}] [expr {$gate_low + 0.01}]
    }

    # outer strips to the guard ring, which is the p-well tie
    set middle [expr {$strip_bottom + $finger_width / 2.0}]
    rect li 0.0 [expr {$middle - 0.2}] [expr {[strip_x 0] + 0.085}] [expr {$middle + 0.2}]
    rect li [expr {[strip_x $fingers] - 0.085}] [expr {$middle - 0.2}] $device_w [expr {$middle + 0.2}]

    # anode and cathode bars on m2
    foreach {y parity} [list $anode_y 1 $cathode_y 0] {
        rect m2 $bar_left [expr {$y - 0.3}] $bar_right [expr {$y + 0.3}]
        for {set k $parity} {$k <= $fingers} {incr k 2} {
            set x [strip_x $k]
            rect m1 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
    }

    # deep n-well, its ring and the ring's tie at the top
    set dnw_x0 [expr {-$tub_margin}]
    set dnw_y0 [expr {-$tub_margin}]
    set dnw_x1 [expr {$device_w + $tub_margin}]
    set dnw_y1 [expr {$device_h + $tub_margin}]
    box [um $dnw_x0] [um $dnw_y0] [um $dnw_x1] [um $dnw_y1]
    sky130::deep_nwell_draw
    set tie_x [expr {$device_w / 2.0}]
    set tie_y [expr {$dnw_y1 + 0.03}]
    via mcon $tie_x $tie_y 0.17 0.4
    via via1 $tie_x $tie_y 0.26 0.5
    save $name
}

# STAGE
# Two diodes side by side, the coupling capacitor above them and the holding capacitor below.
# Stages abut: the m3 link at the anode height carries each hold node into the next stage, and the
# rf bar, vss bar and vrect bus run across every stage.
set cap_span [expr {max($coupling, $holding) + 1.86}]
set stage_w [expr {max(2 * ($tub_w + 6.3), $cap_span + 1.6)}]
set stage_w [expr {ceil($stage_w * 10.0) / 10.0}]
set link_y $bar_up
diode multiplier_diode_in $bar_up $bar_low
diode multiplier_diode_out $bar_low $bar_up

# getcell puts a cell's lower left corner, not its origin, on the box.
proc corner {cell} {
    load $cell
    select top cell
    lassign [box values] x y
    return [list [expr {$x * 0.005}] [expr {$y * 0.005}]]
}
lassign [corner multiplier_diode_in] diode_x diode_y

load multiplier_stage
set hold_y0 1.0
set hold_x [expr {($stage_w - $holding - 1.86) / 2.0}]
box [um $hold_x] [um $hold_y0] [um $hold_x] [um $hold_y0]
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w $holding
dict set params l $holding
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xhold {*}$params
set hold_top [expr {$hold_y0 + $holding + 0.4}]

set device_y [expr {$hold_top + 3.0 + $tub_margin + 0.4}]
set in_x [expr {$stage_w / 4.0 - $device_w / 2.0}]
set out_x [expr {3.0 * $stage_w / 4.0 - $device_w / 2.0}]
box [um [expr {$in_x + $diode_x}]] [um [expr {$device_y + $diode_y}]] [um $in_x] [um $device_y]
getcell multiplier_diode_in
box [um [expr {$out_x + $diode_x}]] [um [expr {$device_y + $diode_y}]] [um $out_x] [um $device_y]
getcell multiplier_diode_out

set bus_y0 [expr {$device_y + $device_h + $tub_margin + 0.4 + 1.0}]
set bus_y1 [expr {$bus_y0 + 1.0}]
set couple_y0 [expr {$bus_y1 + 1.5}]
set couple_x [expr {($stage_w - $coupling - 1.86) / 2.0}]
box [um $couple_x] [um $couple_y0] [um $couple_x] [um $couple_y0]
dict set params w $coupling
dict set params l $coupling
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcouple {*}$params
set couple_top [expr {$couple_y0 + $coupling + 0.4}]
set stage_h [expr {$couple_top + 1.0}]

# rails across the stage
rect m3 0 0 $stage_w 2.0
rect m3 0 [expr {$couple_top - 1.0}] $stage_w $stage_h
rect m2 0 $bus_y0 $stage_w $bus_y1

# deep n-well ties: the first diode's to the stage's hold node, on an m3 strap over both rings and
# an m3 drop onto the output link, the second diode's to the hold node below, on an m2 jog above
# the strap and an m3 drop onto the input link
set strap_y [expr {$device_y + $device_h + $tub_margin + 0.03}]
set strap_x [expr {$stage_w - 1.0}]
set in_tie [expr {$in_x + $device_w / 2.0}]
via via2 $in_tie $strap_y
rect m3 [expr {$in_tie - 0.4}] [expr {$strap_y - 0.4}] [expr {$strap_x + 0.4}] [expr {$strap_y + 0.4}]
rect m3 [expr {$strap_x - 0.4}] [expr {$device_y + $link_y}] [expr {$strap_x + 0.4}] $strap_y

set tie_jog_y [expr {$strap_y + 0.8}]
set out_tie [expr {$out_x + $device_w / 2.0}]
set drop_x 1.0
rect m2 [expr {$out_tie - 0.25}] [expr {$strap_y - 0.25}] [expr {$out_tie + 0.25}] [expr {$tie_jog_y + 0.2}]
rect m2 [expr {$drop_x - 0.4}] [expr {$tie_jog_y - 0.2}] [expr {$out_tie + 0.25}] [expr {$tie_jog_y + 0.2}]
via via2 $drop_x $tie_jog_y
rect m3 [expr {$drop_x - 0.4}] [expr {$device_y + $link_y}] [expr {$drop_x + 0.4}] $tie_jog_y

# input link to the first diode's anode
set y [expr {$device_y + $link_y}]
set x [expr {$in_x + $bar_left + 0.4}]
via via2 $x $y
rect m3 0 [expr {$y - 0.4}] $x [expr {$y + 0.4}]

# pump node: first diode's cathode, second diode's anode, coupling capacitor
set y [expr {$device_y + $bar_low}]
set x_in [expr {$in_x + $bar_right - 0.4}]
set x_out [expr {$out_x + $bar_left + 0.4}]
stack $x_in $y
stack $x_out $y
rect m4 $x_in [expr {$y - 0.5}] $x_out [expr {$y + 0.5}]
set middle [expr {$stage_w / 2.0}]
rect m4 [expr {$middle - 0.5}] $y [expr {$middle + 0.5}] [expr {$couple_y0 + 2.0}]

# hold node: second diode's cathode, holding capacitor, output link
set y [expr {$device_y + $link_y}]
set x [expr {$out_x + $bar_right - 0.4}]
stack $x $y
rect m3 $x [expr {$y - 0.4}] $stage_w [expr {$y + 0.4}]
set jog_y [expr {$hold_top + 1.5}]
rect m4 [expr {$x - 0.5}] $jog_y [expr {$x + 0.5}] $y
rect m4 [expr {$middle - 0.5}] [expr {$jog_y - 0.5}] [expr {$x + 0.5}] [expr {$jog_y + 0.5}]
rect m4 [expr {$middle - 0.5}] [expr {$hold_top - 2.0}] [expr {$middle + 0.5}] $jog_y
save multiplier_stage

# TOP
# The first anode goes to vss and the last hold node to vrect, both at the ends of the row.
load multiplier
for {set k 0} {$k < $stages} {incr k} {
    box [um [expr {$k * $stage_w}]] 0 [um [expr {$k * $stage_w}]] 0
    getcell multiplier_stage
}
set row_w [expr {$stages * $stage_w}]
set y [expr {$device_y + $link_y}]
rect m3 -3.0 0 0 2.0
rect m3 -3.0 0 -2.0 [expr {$y + 0.4}]
rect m3 -3.0 [expr {$y - 0.4}] 0 [expr {$y + 0.4}]
rect m3 $row_w [expr {$y - 0.4}] [expr {$row_w + 3.0}] [expr {$y + 0.4}]
rect m3 [expr {$row_w + 2.0}] [expr {$y - 0.4}] [expr {$row_w + 3.0}] $bus_y1
rect m2 $row_w $bus_y0 [expr {$row_w + 3.0}] $bus_y1
via via2 [expr {$row_w + 2.5}] [expr {($bus_y0 + $bus_y1) / 2.0}] 0.4 0.9

# substrate tie to vss, left of the row
set x -6.0
rect psd [expr {$x - 0.5}] 0.5 [expr {$x + 0.5}] 1.5
rect psc [expr {$x - 0.085}] 0.915 [expr {$x + 0.085}] 1.085
rect li [expr {$x - 0.3}] 0.7 [expr {$x + 0.3}] 1.3
via mcon $x 1.0 0.17 0.4
via via1 $x 1.0 0.26 0.5
via via2 $x 1.0 0.4 0.8
rect m3 [expr {$x - 0.4}] 0 -3.0 2.0

# PORTS
foreach {name layer x y} [list \
        rf m3 [expr {$row_w / 2.0}] [expr {$stage_h - 0.5}] \
        vrect m2 [expr {$row_w + 1.5}] [expr {($bus_y0 + $bus_y1) / 2.0}] \
        vss m3 -4.0 1.0] {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}
port rf index 1
port vrect index 2
port vss index 3

save multiplier
select top cell
puts "multiplier: [expr {$row_w + 9.0}] x $stage_h um"
load multiplier
writeall force
gds write multiplier.gds
quit -noprompt
