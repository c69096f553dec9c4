cell por
port vrect inout
port vss inout
port vreg in
port vref in
port ib_por in
port en in
port rst in
port por_ok out
port rst_n out
port vreg_hi out

# BIAS
mos MB0 nfet_01v8 2 4 ib_por ib_por vss vss "W/L 2/4: 20 nA diode, weak inversion"
mos MT nfet_01v8 2 4 tail ib_por ten vss "W/L 2/4: 20 nA comparator tail"
mos MTE nfet_01v8 1 0.15 ten en vss vss "W/L 1/0.15: bias cut when en is low"
mos MENP pfet_01v8 1 0.15 en_b en vrect vrect "W/L 1/0.15: en inverter"
mos MENN nfet_01v8 1 0.15 en_b en vss vss "W/L 1/0.15: en inverter"

# DIVIDER AND HYSTERESIS
res RT1 res_high_po_0p35 6384 vreg t1 vss "L 6384: top leg, 2 x 6.4 MOhm"
res RT2 res_high_po_0p35 6384 t1 tap_assert vss "L 6384"
res RM res_high_po_0p35 2254.5 tap_assert tap_release vss "L 2254.5: hysteresis leg, 2.25 MOhm for 0.10 V"
res RB1 res_high_po_0p35 6986 tap_release b1 vss "L 6986: bottom leg, 3 x 7.0 MOhm, 33 nA from vreg in all"
res RB2 res_high_po_0p35 6986 b1 b2 vss "L 6986"
res RB3 res_high_po_0p35 6986 b2 vss vss "L 6986"
note "XCT and XCB hold the assert tap at its resistive ratio while vreg falls, because the divider's own 1.3 pF of poly to substrate would otherwise delay it by microseconds."
cap XCT 44 44 tap_assert vreg "44x44 um MIM, 3.9 pF: 1.82 x (XCB + 0.15 pF of sense gates), the ratio of the two legs"
cap XCB 32 32 tap_assert vss "32x32 um MIM, 2.0 pF"
wire cw_bottom 31f vreg vss "bottom plate of XCT on vreg: 12.37 aF/um2 x 1936 um2 + 40.99 aF/um x 176 um"
mos MSA nfet_01v8 1 0.15 tap_assert por_ok sense vss "W/L 1/0.15: assert tap while released, 0.9 V drive"
mos MSR nfet_01v8 1 0.15 tap_release ok_b sense vss "W/L 1/0.15: release tap while in reset"
wire cw_sense 3f sense vss "routing estimate"

# COMPARATOR
mos M1 nfet_01v8_lvt 4 4 d1 vref tail vss "W/L 4/4: lvt for headroom, 16 um2 for 1.4 mV offset"
mos M2 nfet_01v8_lvt 4 4 c1 sense tail vss "W/L 4/4: matched to M1"
mos M3 pfet_01v8_lvt 4 4 d1 d1 vrect vrect "W/L 4/4: lvt mirror load, so the pair keeps its headroom at a 1 V rail"
mos M4 pfet_01v8_lvt 4 4 c1 d1 vrect vrect "W/L 4/4: matched to M3"
note "c1 is high while vreg is below the threshold. It is held there in power-down, so por_ok cannot glitch high when en rises before the comparator has decided."
mos MC1 pfet_01v8 1 1 c1 en vrect vrect "W/L 1/1: c1 high when en is low, long for low leakage at ff_hot"
wire cw_c1 3f c1 vss "routing estimate"
mos MC2P pfet_01v8 1 1 c2 c1 vrect vrect "W/L 1/1: second stage"
mos MC2N nfet_01v8 2 4 c2 ib_por c2e vss "W/L 2/4: 20 nA second stage load"
mos MC2E nfet_01v8 1 0.15 c2e en vss vss "W/L 1/0.15: bias cut when en is low"
mos MC2L nfet_01v8 1 0.15 c2 en_b vss vss "W/L 1/0.15: c2 low when en is low"
wire cw_c2 3f c2 vss "routing estimate"

# OUTPUT LOGIC
mos MI3P pfet_01v8 1 0.5 c3 c2 vrect vrect "W/L 1/0.5: long to limit crossbar on a slow edge"
mos MI3N nfet_01v8 0.5 0.5 c3 c2 vss vss "W/L 0.5/0.5"
mos MI4P pfet_01v8 1 0.5 c4 c3 vrect vrect "W/L 1/0.5"
mos MI4N nfet_01v8 0.5 0.5 c4 c3 vss vss "W/L 0.5/0.5"
mos MNAP1 pfet_01v8 1 0.15 ok_b c4 vrect vrect "W/L 1/0.15: nand of c4 and en"
mos MNAP2 pfet_01v8 1 0.15 ok_b en vrect vrect "W/L 1/0.15"
mos MNAN1 nfet_01v8 1 0.15 ok_b c4 nand vss "W/L 1/0.15"
mos MNAN2 nfet_01v8 1 0.15 nand en vss vss "W/L 1/0.15"
mos MOKP pfet_01v8 1 0.5 por_ok ok_b vrect vrect "W/L 1/0.5: long, since a short pfet leaks 15 nA at ff_hot"
mos MOKN nfet_01v8 0.5 0.15 por_ok ok_b vss vss "W/L 0.5/0.15"

# VREG_HI DETECTOR
note "The vreg_hi detector runs from ib_por in power-down as well, so vreg_hi is valid as soon as pd falls. It draws about 5 nA."
mos MUN nfet_01v8 0.5 8 pbias ib_por vss vss "W/L 0.5/8: 2.5 nA, 1/8 of MB0"
mos MUD pfet_01v8 1 4 pbias pbias vrect vrect "W/L 1/4: mirror diode"
mos MU pfet_01v8 1 4 hi_b pbias vrect vrect "W/L 1/4: 2.5 nA pull-up"
mos MV1 nfet_01v8 4 2 hi_b vreg hs vss "W/L 4/2: two stacked gates set the threshold, 0.85 V at ff_hot to 1.1 V at ss_cold with the boost delay"
mos MV2 nfet_01v8 4 2 hs hs vss vss "W/L 4/2"
wire cw_hi 3f hi_b vss "routing estimate"
mos MHP pfet_01v8 0.42 2 vreg_hi hi_b vrect vrect "W/L 0.42/2: long inverter, little crossbar current"
note "MHN returns to the stack midpoint hs, not to vss, because hi_b never falls below hs and MHN would otherwise conduct at ff_hot."
mos MHN nfet_01v8 0.42 2 vreg_hi hi_b hs vss "W/L 0.42/2: source on hs"

# RESET OUTPUT
mos MRP pfet_01v8 1 0.15 rst_n rst vreg vreg "W/L 1/0.15: vreg-powered pull-up, off while rst is high"
mos MRN nfet_01v8 1 0.15 rst_n rst vss vss "W/L 1/0.15: pull-down from the vrect domain"
