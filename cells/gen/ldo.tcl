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
mos M1 nfet_01v8_lvt 4 4 d1 fb tail vss "W/L 4/4: lvt for headroom at 1.4 V, 16 um2 for 1.4 mV offset"
mos M2 nfet_01v8_lvt 4 4 n1 vref tail vss "W/L 4/4: matched to M1"
mos M3 pfet_01v8 4 4 d1 d1 vrect vrect "W/L 4/4: mirror load, 16 um2 for 1.5 mV offset"
mos M4 pfet_01v8 4 4 n1 d1 vrect vrect "W/L 4/4: matched to M3"
mos MEN1 pfet_01v8 1 1 n1 en vrect vrect "W/L 1/1: holds the driver off when en is low, long so its leakage at ff_hot stays well under the tail"
cap XCC 27 27 vreg n1 "27x27 um MIM, 1.5 pF: unity gain near 16 kHz, under gm(pass)/creg at 0.2 uA"
wire cw_n1 3f n1 vss "routing estimate"
wire cw_fb 3f fb vss "routing estimate"

# DRIVER AND PASS DEVICE
mos MDRV pfet_01v8 4 1 nd n1 vrect vrect "W/L 4/1: non-inverting driver, 2x MBD"
mos MND nfet_01v8 2 1 nd nd vss vss "W/L 2/1: mirror diode"
mos MNM nfet_01v8 2 1 pg nd vss vss "W/L 2/1: 1:1 pull-down on the pass gate"
mos MPD pfet_01v8 2 0.5 pg pg vrect vrect "W/L 2/0.5: pass mirror diode, keeps the gate pole high"
mos MPASS pfet_01v8 50 0.5 vreg pg vrect vrect "W/L 50/0.5: 25x MPD, 2.2 uA at 0.14 V dropout, 15 uA boost at ss_cold"
mos MEN2 pfet_01v8 1 1 pg en vrect vrect "W/L 1/1: pass gate to vrect when en is low"

# WAKE BOOST
note "While boost is high MBD becomes a diode on n1 carrying about 1 uA, so the Miller capacitor is charged at the driver operating point and the loop holds vreg when boost ends."
mos MBD pfet_01v8 2 1 bx n1 vrect vrect "W/L 2/1: boost replica of MDRV"
mos MBSW nfet_01v8 1 1 bx boost n1 vss "W/L 1/1: closes the MBD diode during boost, low side"
mos MBSWP pfet_01v8 1 1 n1 boost_b bx vrect "W/L 1/1: high side, n1 starts at vrect"
mos MIBP pfet_01v8 1 0.15 boost_b boost vrect vrect "W/L 1/0.15: boost inverter"
mos MIBN nfet_01v8 1 0.15 boost_b boost vss vss "W/L 1/0.15: boost inverter"
mos MBS nfet_01v8 50 2 bse ib_ldo vss vss "W/L 50/2: 1 uA boost pull-down, 50x MB0"
note "The boost switch is placed in the drain of MBS so that its large gate does not kick the shared bias line when boost rises."
mos MBSE nfet_01v8 1 0.15 bx boost bse vss "W/L 1/0.15: boost switch"

# DIVIDER AND TRIM
res RT1 res_high_po_0p35 500 vreg t1 vss "L 500: top leg, 6 x 0.5 MOhm"
res RT2 res_high_po_0p35 500 t1 t2 vss "L 500"
res RT3 res_high_po_0p35 500 t2 t3 vss "L 500"
res RT4 res_high_po_0p35 500 t3 t4 vss "L 500"
res RT5 res_high_po_0p35 500 t4 t5 vss "L 500"
res RT6 res_high_po_0p35 500 t5 fb vss "L 500"
res RB1 res_high_po_0p35 510 fb b1 vss "L 510: bottom leg, 5 x 0.51 MOhm"
res RB2 res_high_po_0p35 510 b1 b2 vss "L 510"
res RB3 res_high_po_0p35 510 b2 b3 vss "L 510"
res RB4 res_high_po_0p35 510 b3 b4 vss "L 510"
res RB5 res_high_po_0p35 510 b4 s4 vss "L 510"
res RS3 res_high_po_0p35 480 s4 s3 vss "L 480: trim3, 8 % of vreg"
res RS2 res_high_po_0p35 240 s3 s2 vss "L 240: trim2, 4 %"
res RS1 res_high_po_0p35 120 s2 s1 vss "L 120: trim1, 2 %"
res RS0 res_high_po_0p35 60 s1 vss vss "L 60: trim0, 1 % step"
mos MS3 nfet_01v8 2 0.15 s4 trim3 s3 vss "W/L 2/0.15: about 2 kOhm at 1.2 V drive"
mos MS2 nfet_01v8 2 0.15 s3 trim2 s2 vss "W/L 2/0.15"
mos MS1 nfet_01v8 2 0.15 s2 trim1 s1 vss "W/L 2/0.15"
mos MS0 nfet_01v8 2 0.15 s1 trim0 vss vss "W/L 2/0.15"
