v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -40 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ib_ldo}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ib_ldo}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {W/L 2/4: 10 nA diode, weak inversion, below 0.7 V} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MT L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=ten}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=ib_ldo}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {W/L 2/4: 10 nA tail, 1:1 with MB0} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MTE L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=ten}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {W/L 1/0.15: bias cut when en is low} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MTB L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l190 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l191 sig_type=std_logic lab=tbs}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l192 sig_type=std_logic lab=ib_ldo}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l193 sig_type=std_logic lab=vss}
T {W/L 8/4: 40 nA more tail while rst is high, 4x MB0} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MTBE L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l194 sig_type=std_logic lab=tbs}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l195 sig_type=std_logic lab=ten}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l196 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l197 sig_type=std_logic lab=vss}
T {W/L 1/0.15: tail boost switch} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MBLE L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l200 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l201 sig_type=std_logic lab=blr}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l202 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l203 sig_type=std_logic lab=vss}
T {W/L 1/0.15: bleed switch} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MBLN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l204 sig_type=std_logic lab=blr}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l205 sig_type=std_logic lab=bls}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l206 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l207 sig_type=std_logic lab=vss}
T {W/L 1/0.15: bleed off in power-down} 2440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MBL L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l208 sig_type=std_logic lab=bls}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l209 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l210 sig_type=std_logic lab=ib_ldo}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l211 sig_type=std_logic lab=vss}
T {W/L 20/2: 0.2 uA bleed on vreg while rst is high, 20x MB0} 2840 50 0 0 0.2 0.2 {}
T {ERROR AMPLIFIER} -40 130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=M1 L=6 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l13 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 240 0 0 {name=l15 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 20 240 0 0 {name=l16 sig_type=std_logic lab=vss}
T {W/L 6/6: lvt for headroom at 1.4 V, 36 um2 for 1.3 mV pair mismatch} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 240 0 0 {name=M2 L=6 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 0 {name=l17 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 420 270 0 0 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 240 0 0 {name=l19 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 420 240 0 0 {name=l20 sig_type=std_logic lab=vss}
T {W/L 6/6: matched to M1} 440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 240 0 0 {name=M3 L=6 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 0 {name=l21 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 820 270 0 0 {name=l22 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 780 240 0 0 {name=l23 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 820 240 0 0 {name=l24 sig_type=std_logic lab=vrect}
T {W/L 6/6: mirror load, 36 um2, 0.7 mV at the input} 840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=M4 L=6 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l25 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l26 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l27 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l28 sig_type=std_logic lab=vrect}
T {W/L 6/6: matched to M3} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 240 0 0 {name=XCC model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 210 0 0 {name=l33 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l34 sig_type=std_logic lab=vreg}
T {25x25 um MIM, 1.27 pF: unity gain near 9 kHz on the 10 nA tail, under gm(pass)/creg and the pass-gate pole at 0.2 uA, and a slew of 8 mV/us after the boost. At 1.8 pF vreg crept up at 5.5 mV/us after the release at ff_hot, and the model, which reads the held approach from the first microseconds after boost, never released. At 0.9 pF the margin at ff_hot was 26 degrees.} 2040 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=XCF model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 450 0 0 {name=l35 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 0 510 0 0 {name=l36 sig_type=std_logic lab=vreg}
T {19x19 um MIM, 0.74 pF across the top leg, a little above the divider's own capacitance to vss (M1 gate, wire) times Rbottom/Rtop, so fb follows vreg nearly as the resistors do. The earlier 1 pF held fb high for tens of us after a boost and vreg sagged below its window after the release.} 40 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 480 0 0 {name=cw_bottom m=1 value=19f}
C {devices/lab_pin.sym} 400 450 0 0 {name=l37 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 400 510 0 0 {name=l38 sig_type=std_logic lab=vss}
T {bottom plates of XCC and XCF on vreg: 12.37 aF/um2 x (625 + 361) um2 + 40.99 aF/um x (100 + 76) um} 440 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 480 0 0 {name=cw_n1 m=1 value=3f}
C {devices/lab_pin.sym} 800 450 0 0 {name=l39 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 800 510 0 0 {name=l40 sig_type=std_logic lab=vss}
T {routing estimate} 840 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 480 0 0 {name=cw_fb m=1 value=3f}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l41 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1200 510 0 0 {name=l42 sig_type=std_logic lab=vss}
T {routing estimate} 1240 530 0 0 0.2 0.2 {}
T {DRIVER AND PASS DEVICE} -40 610 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MDRV L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l43 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 20 750 0 0 {name=l44 sig_type=std_logic lab=ndrv}
C {devices/lab_pin.sym} -20 720 0 0 {name=l45 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 720 0 0 {name=l46 sig_type=std_logic lab=vrect}
T {W/L 4/1: non-inverting driver} 40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 720 0 0 {name=MDS L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 690 0 0 {name=l160 sig_type=std_logic lab=ndrv}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l161 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2380 720 0 0 {name=l162 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l163 sig_type=std_logic lab=vss}
T {W/L 1/1: driver cut when en is low, long for low leakage with n1 held} 2440 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=MND L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 0 {name=l47 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 420 750 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 720 0 0 {name=l49 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 420 720 0 0 {name=l50 sig_type=std_logic lab=vss}
T {W/L 2/1: mirror diode} 440 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=MNM L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 690 0 0 {name=l51 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 820 750 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 720 0 0 {name=l53 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 820 720 0 0 {name=l54 sig_type=std_logic lab=vss}
T {W/L 8/1: 4:1 pull-down on the pass gate, so the driver runs at a quarter of the MPD current} 840 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 720 0 0 {name=MPD L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l55 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l56 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l57 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l58 sig_type=std_logic lab=vrect}
T {W/L 0.42/1: pass mirror diode, near 1/100 of MPASS at 2 uA. A 1/0.5 diode gave only 1/25, from the drain-induced shift at its higher drain voltage and the narrow-width threshold.} 1240 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 720 0 0 {name=MPASS L=0.5 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 690 0 0 {name=l59 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l60 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l61 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l62 sig_type=std_logic lab=vrect}
T {W/L 100/0.5: near 100x MPD at 2 uA, 70 to 80x at 0.27 uA} 1640 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 720 0 0 {name=MEN2 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 690 0 0 {name=l63 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l64 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1980 720 0 0 {name=l65 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l66 sig_type=std_logic lab=vrect}
T {W/L 1/1: pass gate to vrect when en is low} 2040 770 0 0 0.2 0.2 {}
T {WAKE BOOST} -40 850 0 0 0.4 0.4 {}
T {While boost is high MBD becomes a diode on n1 carrying about 0.25 uA, so the Miller capacitor is charged at the driver operating point and the loop holds vreg when boost ends.} -400 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MBD L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l67 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 20 990 0 0 {name=l68 sig_type=std_logic lab=bx}
C {devices/lab_pin.sym} -20 960 0 0 {name=l69 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 960 0 0 {name=l70 sig_type=std_logic lab=vrect}
T {W/L 16/1: boost replica of MDRV at 4x its width, so the driver carries a quarter of the boost current} 40 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=MBSW L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l71 sig_type=std_logic lab=bx}
C {devices/lab_pin.sym} 420 990 0 0 {name=l72 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 380 960 0 0 {name=l73 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 420 960 0 0 {name=l74 sig_type=std_logic lab=vss}
T {W/L 1/1: closes the MBD diode during boost, low side} 440 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 960 0 0 {name=MBSWP L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l75 sig_type=std_logic lab=bx}
C {devices/lab_pin.sym} 820 990 0 0 {name=l76 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 780 960 0 0 {name=l77 sig_type=std_logic lab=boost_b}
C {devices/lab_pin.sym} 820 960 0 0 {name=l78 sig_type=std_logic lab=vrect}
T {W/L 1/1: high side, for n1 near the rail} 840 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 960 0 0 {name=MIBP L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l79 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l80 sig_type=std_logic lab=boost_b}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l81 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l82 sig_type=std_logic lab=vrect}
T {W/L 1/0.15: boost inverter} 1240 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 960 0 0 {name=MIBN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l83 sig_type=std_logic lab=boost_b}
C {devices/lab_pin.sym} 1620 990 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l85 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 1620 960 0 0 {name=l86 sig_type=std_logic lab=vss}
T {W/L 1/0.15: boost inverter} 1640 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 960 0 0 {name=MBS L=2 W=25 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l87 sig_type=std_logic lab=bse}
C {devices/lab_pin.sym} 2020 990 0 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l89 sig_type=std_logic lab=ib_ldo}
C {devices/lab_pin.sym} 2020 960 0 0 {name=l90 sig_type=std_logic lab=vss}
T {W/L 25/2: 0.25 uA boost pull-down, 25x MB0. The pass device sees it 100 times through the 4:1 replica, the 4:1 pull-down and the pass mirror, about 25 uA into creg.} 2040 1010 0 0 0.2 0.2 {}
T {In power-down n1 is held on the MBD diode at 5 nA and the driver is cut by MDS, so after a short power-down the amplifier restarts near its operating point instead of slewing down from the rail.} -400 -320 0 0 0.3 0.3 {}
T {While rst is high MTB adds 40 nA to the tail, so vreg climbs about five times faster than on the 10 nA tail from any level where vreg_hi keeps the boost off. MBL then loads vreg with 0.2 uA, which keeps the phase margin near 40 degrees or more at a 0.2 uA load. Both are small because the field at -10 dBm spares only about 0.8 uA over the awake draw near the POR's release rail, and a power-up with pd low must fit in it.} -400 -360 0 0 0.3 0.3 {}
T {The boost switch is placed in the drain of MBS so that its large gate does not kick the shared bias line when boost rises.} -400 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MBSE L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l91 sig_type=std_logic lab=bx}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l92 sig_type=std_logic lab=bse}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l93 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l94 sig_type=std_logic lab=vss}
T {W/L 1/0.15: boost switch} 40 1250 0 0 0.2 0.2 {}
T {POWER-DOWN HOLD} -40 1090 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MHSW L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l170 sig_type=std_logic lab=bx}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l171 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l172 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l173 sig_type=std_logic lab=vss}
T {W/L 1/1: ties n1 to the MBD diode in power-down} 440 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MHS L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l174 sig_type=std_logic lab=hse}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l176 sig_type=std_logic lab=ib_ldo}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l177 sig_type=std_logic lab=vss}
T {W/L 1/4: 5 nA hold, half of MB0, so the pass device restarts near 0.5 uA, between the lightest and the full load} 840 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MHSE L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l178 sig_type=std_logic lab=bx}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l179 sig_type=std_logic lab=hse}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l180 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l181 sig_type=std_logic lab=vss}
T {W/L 1/0.15: hold switch} 1240 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MIEP L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l182 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l183 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l184 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l185 sig_type=std_logic lab=vrect}
T {W/L 1/1: en inverter, long for low leakage at ff_hot} 1640 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MIEN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l186 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l188 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l189 sig_type=std_logic lab=vss}
T {W/L 1/0.15: en inverter} 2040 1250 0 0 0.2 0.2 {}
T {DIVIDER AND TRIM} -40 1330 0 0 0.4 0.4 {}
T {The trim segments sit at the top of the divider, because vreg is linear in the top leg, so every code step is the same 1 % of vreg. Their nodes are within 0.2 V of vreg, so pfet switches with the gate on the trim pin have over 1 V of drive.} -400 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1440 0 0 {name=RS3 L=2400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l95 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l96 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l97 sig_type=std_logic lab=vss}
T {L 2400: trim3, 8 % of vreg, in while trim3 is high} 40 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1440 0 0 {name=RS2 L=1200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1410 0 0 {name=l98 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l99 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l100 sig_type=std_logic lab=vss}
T {L 1200: trim2, 4 %} 440 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1440 0 0 {name=RS1 L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1410 0 0 {name=l101 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l102 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 780 1440 0 0 {name=l103 sig_type=std_logic lab=vss}
T {L 600: trim1, 2 %} 840 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1440 0 0 {name=RS0 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1410 0 0 {name=l104 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l105 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l106 sig_type=std_logic lab=vss}
T {L 300: trim0, 1 % step at 0.59 V of vref, 2.03 % of the bottom leg} 1240 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1440 0 0 {name=MS3 L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1410 0 0 {name=l107 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l108 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1580 1440 0 0 {name=l109 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1620 1440 0 0 {name=l110 sig_type=std_logic lab=vrect}
T {W/L 4/0.35: about 4 kOhm at 1 V drive, 1.3 % of the step} 1640 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1440 0 0 {name=MS2 L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1410 0 0 {name=l111 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l112 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1980 1440 0 0 {name=l113 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 2020 1440 0 0 {name=l114 sig_type=std_logic lab=vrect}
T {W/L 4/0.35} 2040 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1680 0 0 {name=MS1 L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l115 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l116 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l117 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l118 sig_type=std_logic lab=vrect}
T {W/L 4/0.35} 40 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1680 0 0 {name=MS0 L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1650 0 0 {name=l119 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 420 1710 0 0 {name=l120 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 380 1680 0 0 {name=l121 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 420 1680 0 0 {name=l122 sig_type=std_logic lab=vrect}
T {W/L 4/0.35} 440 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1680 0 0 {name=RT1 L=2600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1650 0 0 {name=l123 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 800 1710 0 0 {name=l124 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 780 1680 0 0 {name=l125 sig_type=std_logic lab=vss}
T {L 2600: top leg, 5 x 2.6 MOhm below the trim, 1.2 V near code 7 at tt} 840 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1680 0 0 {name=RT2 L=2600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1650 0 0 {name=l126 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1200 1710 0 0 {name=l127 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1180 1680 0 0 {name=l128 sig_type=std_logic lab=vss}
T {L 2600} 1240 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 1680 0 0 {name=RT3 L=2600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1650 0 0 {name=l129 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1600 1710 0 0 {name=l130 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1580 1680 0 0 {name=l131 sig_type=std_logic lab=vss}
T {L 2600} 1640 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1680 0 0 {name=RT4 L=2600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1650 0 0 {name=l132 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 2000 1710 0 0 {name=l133 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1980 1680 0 0 {name=l134 sig_type=std_logic lab=vss}
T {L 2600} 2040 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1920 0 0 {name=RT5 L=2600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1890 0 0 {name=l135 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 0 1950 0 0 {name=l136 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l137 sig_type=std_logic lab=vss}
T {L 2600} 40 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1920 0 0 {name=RB1 L=2950 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1890 0 0 {name=l138 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 400 1950 0 0 {name=l139 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 380 1920 0 0 {name=l140 sig_type=std_logic lab=vss}
T {L 2950: bottom leg, 5 x 2.95 MOhm, 40 nA in all} 440 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1920 0 0 {name=RB2 L=2950 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1890 0 0 {name=l141 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 800 1950 0 0 {name=l142 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 780 1920 0 0 {name=l143 sig_type=std_logic lab=vss}
T {L 2950} 840 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1920 0 0 {name=RB3 L=2950 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1890 0 0 {name=l144 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1200 1950 0 0 {name=l145 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1180 1920 0 0 {name=l146 sig_type=std_logic lab=vss}
T {L 2950} 1240 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 1920 0 0 {name=RB4 L=2950 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1890 0 0 {name=l147 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1600 1950 0 0 {name=l148 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1580 1920 0 0 {name=l149 sig_type=std_logic lab=vss}
T {L 2950} 1640 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1920 0 0 {name=RB5 L=2950 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1890 0 0 {name=l150 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 2000 1950 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 1920 0 0 {name=l152 sig_type=std_logic lab=vss}
T {L 2950} 2040 1970 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=vrect}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=ib_ldo}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -600 200 0 0 {name=p6 lab=boost}
C {devices/ipin.sym} -600 440 0 0 {name=p12 lab=rst}
C {devices/ipin.sym} -600 240 0 0 {name=p7 lab=trim0}
C {devices/ipin.sym} -600 280 0 0 {name=p8 lab=trim1}
C {devices/ipin.sym} -600 320 0 0 {name=p9 lab=trim2}
C {devices/ipin.sym} -600 360 0 0 {name=p10 lab=trim3}
C {devices/opin.sym} -600 400 0 0 {name=p11 lab=vreg}
C {devices/opin.sym} -600 480 0 0 {name=p13 lab=fb}
