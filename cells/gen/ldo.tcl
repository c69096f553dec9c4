cell ldo
port vrect inout
port vss inout
port vref in
port ib_ldo in
port en in
port boost in
port trim0 in
port trim1 in
port trim2 in
port trim3 in
port vreg out

# BIAS
mos MB0 nfet_01v8 2 4 ib_ldo ib_ldo vss vss "W/L 2/4: 20 nA diode, weak inversion, below 0.7 V"
mos MT nfet_01v8 2 4 tail ib_ldo ten vss "W/L 2/4: 20 nA tail, 1:1 with MB0"
mos MTE nfet_01v8 1 0.15 ten en vss vss "W/L 1/0.15: bias cut when en is low"

# ERROR AMPLIFIER
mos M1 nfet_01v8_lvt 6 6 d1 fb tail vss "W/L 6/6: lvt for headroom at 1.4 V, 36 um2 for 1.3 mV pair mismatch"
mos M2 nfet_01v8_lvt 6 6 n1 vref tail vss "W/L 6/6: matched to M1"
mos M3 pfet_01v8 6 6 d1 d1 vrect vrect "W/L 6/6: mirror load, 36 um2, 0.7 mV at the input"
mos M4 pfet_01v8 6 6 n1 d1 vrect vrect "W/L 6/6: matched to M3"
mos MEN1 pfet_01v8 1 1 n1 en vrect vrect "W/L 1/1: holds the driver off when en is low, long so its leakage at ff_hot stays well under the tail"
cap XCC 30 30 n1 vreg "30x30 um MIM, 1.8 pF: unity gain near 11 kHz, under gm(pass)/creg at 0.2 uA, and a slew of 11 mV/us after the boost"
cap XCF 22 22 fb vreg "22x22 um MIM, 1 pF across the top leg: cancels the pole of the 30 MOhm divider on the M1 gate"
wire cw_bottom 26f vreg vss "bottom plates of XCC and XCF on vreg: 12.37 aF/um2 x (900 + 484) um2 + 40.99 aF/um x (120 + 88) um"
wire cw_n1 3f n1 vss "routing estimate"
wire cw_fb 3f fb vss "routing estimate"

# DRIVER AND PASS DEVICE
mos MDRV pfet_01v8 4 1 nd n1 vrect vrect "W/L 4/1: non-inverting driver"
mos MND nfet_01v8 2 1 nd nd vss vss "W/L 2/1: mirror diode"
mos MNM nfet_01v8 8 1 pg nd vss vss "W/L 8/1: 4:1 pull-down on the pass gate, so the driver runs at a quarter of the MPD current"
mos MPD pfet_01v8 1 0.5 pg pg vrect vrect "W/L 1/0.5: pass mirror diode, 1/100 of MPASS"
mos MPASS pfet_01v8 100 0.5 vreg pg vrect vrect "W/L 100/0.5: 100x MPD, keeps the driver near 20 nA at 2 uA"
mos MEN2 pfet_01v8 1 1 pg en vrect vrect "W/L 1/1: pass gate to vrect when en is low"

# WAKE BOOST
note "While boost is high MBD becomes a diode on n1 carrying about 1 uA, so the Miller capacitor is charged at the driver operating point and the loop holds vreg when boost ends."
mos MBD pfet_01v8 16 1 bx n1 vrect vrect "W/L 16/1: boost replica of MDRV at 4x its width, so the driver carries a quarter of the boost current"
mos MBSW nfet_01v8 1 1 bx boost n1 vss "W/L 1/1: closes the MBD diode during boost, low side"
mos MBSWP pfet_01v8 1 1 n1 boost_b bx vrect "W/L 1/1: high side, n1 starts at vrect"
mos MIBP pfet_01v8 1 0.15 boost_b boost vrect vrect "W/L 1/0.15: boost inverter"
mos MIBN nfet_01v8 1 0.15 boost_b boost vss vss "W/L 1/0.15: boost inverter"
mos MBS nfet_01v8 50 2 bse ib_ldo vss vss "W/L 50/2: 1 uA boost pull-down, 50x MB0, pulls n1 from the rail in about 2 us"
note "The boost switch is placed in the drain of MBS so that its large gate does not kick the shared bias line when boost rises."
mos MBSE nfet_01v8 1 0.15 bx boost bse vss "W/L 1/0.15: boost switch"

# DIVIDER AND TRIM
note "The trim segments sit at the top of the divider, because vreg is linear in the top leg, so every code step is the same 1 % of vreg. Their nodes are within 0.2 V of vreg, so pfet switches with the gate on the trim pin have over 1 V of drive."
res RS3 res_high_po_0p35 2320 vreg s3 vss "L 2320: trim3, 8 % of vreg, in while trim3 is high"
res RS2 res_high_po_0p35 1160 s3 s2 vss "L 1160: trim2, 4 %"
res RS1 res_high_po_0p35 580 s2 s1 vss "L 580: trim1, 2 %"
res RS0 res_high_po_0p35 290 s1 t0 vss "L 290: trim0, 1 % step at 0.61 V of vref, 1.96 % of the bottom leg"
mos MS3 pfet_01v8_lvt 4 0.35 s3 trim3 vreg vrect "W/L 4/0.35: about 4 kOhm at 1 V drive, 1.3 % of the step"
mos MS2 pfet_01v8_lvt 4 0.35 s2 trim2 s3 vrect "W/L 4/0.35"
mos MS1 pfet_01v8_lvt 4 0.35 s1 trim1 s2 vrect "W/L 4/0.35"
mos MS0 pfet_01v8_lvt 4 0.35 t0 trim0 s1 vrect "W/L 4/0.35"
res RT1 res_high_po_0p35 2400 t0 t1 vss "L 2400: top leg, 5 x 2.4 MOhm below the trim, 1.2 V at tt between codes 7 and 8"
res RT2 res_high_po_0p35 2400 t1 t2 vss "L 2400"
res RT3 res_high_po_0p35 2400 t2 t3 vss "L 2400"
res RT4 res_high_po_0p35 2400 t3 t4 vss "L 2400"
res RT5 res_high_po_0p35 2400 t4 fb vss "L 2400"
res RB1 res_high_po_0p35 2950 fb b1 vss "L 2950: bottom leg, 5 x 2.95 MOhm, 40 nA in all"
res RB2 res_high_po_0p35 2950 b1 b2 vss "L 2950"
res RB3 res_high_po_0p35 2950 b2 b3 vss "L 2950"
res RB4 res_high_po_0p35 2950 b3 b4 vss "L 2950"
res RB5 res_high_po_0p35 2950 b4 vss vss "L 2950"
