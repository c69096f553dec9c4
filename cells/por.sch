v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -40 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MB0 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {W/L 4/16: copy of the reference CTAT device; with R2P above it, ib_por sits at the POR's own copy of vref} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MT L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=ten}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {W/L 4/16: 20 nA comparator tail, 1:1 with MB0} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R2P W=0.35 L=10780 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l500 sig_type=std_logic lab=ib_por}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l501 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l502 sig_type=std_logic lab=vss}
T {L 10780: copy of the reference R2, so ib_por sits at vref} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=XCR model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l700 sig_type=std_logic lab=ib_por}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l701 sig_type=std_logic lab=vss}
T {16x16 um MIM, 0.5 pF, bottom plate on vss: holds the POR vref against the pull of the comparator input while vreg falls} 2440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MTE L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=ten}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {W/L 1/0.15: bias cut when en is low} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MENP L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vrect}
T {W/L 1/1: en inverter, long for low leakage at ff_hot} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MENN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {W/L 1/0.15: en inverter} 1640 50 0 0 0.2 0.2 {}
T {DIVIDER AND HYSTERESIS} -40 130 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 240 0 0 {name=RT1 L=7261 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 210 0 0 {name=l21 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 0 270 0 0 {name=l22 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -20 240 0 0 {name=l23 sig_type=std_logic lab=vss}
T {L 7261: top leg, 2 x 7.3 MOhm} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 240 0 0 {name=RT2 L=7261 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 210 0 0 {name=l24 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l25 sig_type=std_logic lab=tap_assert}
C {devices/lab_pin.sym} 380 240 0 0 {name=l26 sig_type=std_logic lab=vss}
T {L 7261} 440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 240 0 0 {name=RM L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 210 0 0 {name=l27 sig_type=std_logic lab=tap_assert}
C {devices/lab_pin.sym} 800 270 0 0 {name=l28 sig_type=std_logic lab=tap_release}
C {devices/lab_pin.sym} 780 240 0 0 {name=l29 sig_type=std_logic lab=vss}
T {L 500: hysteresis leg, 0.5 MOhm, 2.4 % of vreg between release and assert} 840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 240 0 0 {name=RB1 L=6986 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 210 0 0 {name=l30 sig_type=std_logic lab=tap_release}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l31 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l32 sig_type=std_logic lab=vss}
T {L 6986: bottom leg, 3 x 7.0 MOhm, 33 nA from vreg in all} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 240 0 0 {name=RB2 L=6986 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 210 0 0 {name=l33 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l34 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l35 sig_type=std_logic lab=vss}
T {L 6752} 1640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 240 0 0 {name=RB3 L=6986 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 210 0 0 {name=l36 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 240 0 0 {name=l38 sig_type=std_logic lab=vss}
T {L 6752} 2040 290 0 0 0.2 0.2 {}
T {XCT and XCB hold the assert tap at its resistive ratio while vreg falls, because the divider's own 1.3 pF of poly to substrate would otherwise delay it by microseconds.} -400 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=XCT model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 450 0 0 {name=l39 sig_type=std_logic lab=tap_assert}
C {devices/lab_pin.sym} 0 510 0 0 {name=l40 sig_type=std_logic lab=vreg}
T {48x48 um MIM, 4.6 pF: matches the 0.596 ratio of the assert tap against XCB, the sense gates and the poly of both legs, so a falling vreg moves the tap at once} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 480 0 0 {name=XCB model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 450 0 0 {name=l41 sig_type=std_logic lab=tap_assert}
C {devices/lab_pin.sym} 400 510 0 0 {name=l42 sig_type=std_logic lab=vss}
T {32x32 um MIM, 2.0 pF} 440 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 480 0 0 {name=cw_bottom m=1 value=36f}
C {devices/lab_pin.sym} 800 450 0 0 {name=l43 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 800 510 0 0 {name=l44 sig_type=std_logic lab=vss}
T {bottom plate of XCT on vreg: 12.37 aF/um2 x 2304 um2 + 40.99 aF/um x 192 um} 840 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 480 0 0 {name=MSA L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l45 sig_type=std_logic lab=tap_assert}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l46 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l47 sig_type=std_logic lab=por_ok}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l48 sig_type=std_logic lab=vss}
T {W/L 1/0.15: assert tap while released, lvt so that the sense node still follows the tap on a falling 1 V rail} 1240 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 480 0 0 {name=MSR L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l49 sig_type=std_logic lab=tap_release}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l50 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l51 sig_type=std_logic lab=ok_b}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l52 sig_type=std_logic lab=vss}
T {W/L 1/0.15: release tap while in reset} 1640 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 480 0 0 {name=cw_sense m=1 value=3f}
C {devices/lab_pin.sym} 2000 450 0 0 {name=l53 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 2000 510 0 0 {name=l54 sig_type=std_logic lab=vss}
T {routing estimate} 2040 530 0 0 0.2 0.2 {}
T {COMPARATOR} -40 610 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=M1 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l55 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 750 0 0 {name=l56 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 720 0 0 {name=l57 sig_type=std_logic lab=ib_por}
C {devices/lab_pin.sym} 20 720 0 0 {name=l58 sig_type=std_logic lab=vss}
T {W/L 4/4: lvt for headroom, on the POR's own vref so that the loads of the shared vref cannot move the threshold} 40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 720 0 0 {name=M2 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 0 {name=l59 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 420 750 0 0 {name=l60 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 720 0 0 {name=l61 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 420 720 0 0 {name=l62 sig_type=std_logic lab=vss}
T {W/L 4/4: matched to M1} 440 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 720 0 0 {name=M3 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 690 0 0 {name=l63 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 820 750 0 0 {name=l64 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 780 720 0 0 {name=l65 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 820 720 0 0 {name=l66 sig_type=std_logic lab=vrect}
T {W/L 4/4: lvt mirror load, so the pair keeps its headroom at a 1 V rail} 840 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 720 0 0 {name=M4 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l67 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l68 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l69 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l70 sig_type=std_logic lab=vrect}
T {W/L 4/4: matched to M3} 1240 770 0 0 0.2 0.2 {}
T {c1 is high while vreg is below the threshold. It is held there in power-down, so por_ok cannot glitch high when en rises before the comparator has decided.} -400 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 720 0 0 {name=MC1 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 690 0 0 {name=l71 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l72 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l73 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l74 sig_type=std_logic lab=vrect}
T {W/L 1/1: c1 high when en is low, long for low leakage at ff_hot} 1640 770 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 720 0 0 {name=cw_c1 m=1 value=3f}
C {devices/lab_pin.sym} 2000 690 0 0 {name=l75 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 2000 750 0 0 {name=l76 sig_type=std_logic lab=vss}
T {routing estimate} 2040 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MC2P L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l77 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 20 990 0 0 {name=l78 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} -20 960 0 0 {name=l79 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 20 960 0 0 {name=l80 sig_type=std_logic lab=vrect}
T {W/L 1/1: second stage} 40 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 960 0 0 {name=MC2N L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l81 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 420 990 0 0 {name=l82 sig_type=std_logic lab=c2e}
C {devices/lab_pin.sym} 380 960 0 0 {name=l83 sig_type=std_logic lab=m5}
C {devices/lab_pin.sym} 420 960 0 0 {name=l84 sig_type=std_logic lab=vss}
T {W/L 8/16: second stage load at twice the current of M1, up to 40 nA, so that c2 falls fast on a falling vreg} 440 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=MC2E L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l85 sig_type=std_logic lab=c2e}
C {devices/lab_pin.sym} 820 990 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 960 0 0 {name=l87 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 960 0 0 {name=l88 sig_type=std_logic lab=vss}
T {W/L 1/0.15: bias cut when en is low} 840 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MC2L L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l89 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l91 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l92 sig_type=std_logic lab=vss}
T {W/L 1/0.15: c2 low when en is low} 1240 1010 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 960 0 0 {name=cw_c2 m=1 value=3f}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l93 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1600 990 0 0 {name=l94 sig_type=std_logic lab=vss}
T {routing estimate} 1640 1010 0 0 0.2 0.2 {}
T {M5 copies the current of M1, the vref side of the pair, and M6 and MC2N mirror it twice into the second stage. M1 carries almost nothing while vreg is well above the assert level, so the second stage then draws about 2 nA instead of a fixed 40 nA, and reaches 40 nA as vreg falls to the threshold.} -400 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 720 0 0 {name=M5 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 690 0 0 {name=l1201 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l1202 sig_type=std_logic lab=m5}
C {devices/lab_pin.sym} 2380 720 0 0 {name=l1203 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l1204 sig_type=std_logic lab=vrect}
T {W/L 4/4: copy of M3} 2440 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 960 0 0 {name=M6 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l1205 sig_type=std_logic lab=m5}
C {devices/lab_pin.sym} 2420 990 0 0 {name=l1206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 960 0 0 {name=l1207 sig_type=std_logic lab=m5}
C {devices/lab_pin.sym} 2420 960 0 0 {name=l1208 sig_type=std_logic lab=vss}
T {W/L 4/16: mirror diode, half of MC2N} 2440 1010 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 960 0 0 {name=cw_m5 m=1 value=3f}
C {devices/lab_pin.sym} 2800 930 0 0 {name=l1209 sig_type=std_logic lab=m5}
C {devices/lab_pin.sym} 2800 990 0 0 {name=l1210 sig_type=std_logic lab=vss}
T {routing estimate} 2840 1010 0 0 0.2 0.2 {}
T {OUTPUT LOGIC} -40 1090 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MI3P L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l95 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l96 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l97 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l98 sig_type=std_logic lab=vrect}
T {W/L 1/0.5: long to limit crossbar on a slow edge} 40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MI3N L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l99 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l101 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l102 sig_type=std_logic lab=vss}
T {W/L 0.5/0.5} 440 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MI4P L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l103 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l104 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l105 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l106 sig_type=std_logic lab=vrect}
T {W/L 1/0.5} 840 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MI4N L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l107 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l109 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l110 sig_type=std_logic lab=vss}
T {W/L 0.5/0.5} 1240 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MNAP1 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l111 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l112 sig_type=std_logic lab=ok_b}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l113 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l114 sig_type=std_logic lab=vrect}
T {W/L 1/0.5: nand of c4 and en, long for low leakage at ff_hot} 1640 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MNAP2 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l115 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l116 sig_type=std_logic lab=ok_b}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l117 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l118 sig_type=std_logic lab=vrect}
T {W/L 1/0.5} 2040 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MNAN1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l119 sig_type=std_logic lab=ok_b}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l120 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l121 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l122 sig_type=std_logic lab=vss}
T {W/L 1/0.15} 40 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1440 0 0 {name=MNAN2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l123 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l124 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l125 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l126 sig_type=std_logic lab=vss}
T {W/L 1/0.15} 440 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1440 0 0 {name=MOKP L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1410 0 0 {name=l127 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l128 sig_type=std_logic lab=por_ok}
C {devices/lab_pin.sym} 780 1440 0 0 {name=l129 sig_type=std_logic lab=ok_b}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l130 sig_type=std_logic lab=vrect}
T {W/L 1/0.5: long, since a short pfet leaks 15 nA at ff_hot} 840 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1440 0 0 {name=MOKN L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1410 0 0 {name=l131 sig_type=std_logic lab=por_ok}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l133 sig_type=std_logic lab=ok_b}
C {devices/lab_pin.sym} 1220 1440 0 0 {name=l134 sig_type=std_logic lab=vss}
T {W/L 0.5/0.15} 1240 1490 0 0 0.2 0.2 {}
T {VREG_HI DETECTOR} -40 1570 0 0 0.4 0.4 {}
T {The vreg_hi detector runs from ib_por in power-down as well, so vreg_hi is valid as soon as pd falls. It draws about 5 nA.} -400 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1680 0 0 {name=MUN L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l135 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l137 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l138 sig_type=std_logic lab=vss}
T {W/L 0.5/16: 2.5 nA, 1/8 of MB0} 40 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1680 0 0 {name=MUD L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1650 0 0 {name=l139 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 420 1710 0 0 {name=l140 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 380 1680 0 0 {name=l141 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 1680 0 0 {name=l142 sig_type=std_logic lab=vrect}
T {W/L 1/4: mirror diode} 440 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1680 0 0 {name=MU L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1650 0 0 {name=l143 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 820 1710 0 0 {name=l144 sig_type=std_logic lab=hi_b}
C {devices/lab_pin.sym} 780 1680 0 0 {name=l145 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 820 1680 0 0 {name=l146 sig_type=std_logic lab=vrect}
T {W/L 1/4: 2.5 nA pull-up} 840 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1680 0 0 {name=MV1 L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1650 0 0 {name=l147 sig_type=std_logic lab=hi_b}
C {devices/lab_pin.sym} 1220 1710 0 0 {name=l148 sig_type=std_logic lab=hs}
C {devices/lab_pin.sym} 1180 1680 0 0 {name=l149 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1220 1680 0 0 {name=l150 sig_type=std_logic lab=vss}
T {W/L 6/2: two stacked gates set the threshold, about 0.85 V at ff_hot to 1.1 V at ss_cold with the boost delay; 6 um rather than 4, so that boost ends about 30 mV lower and the peak at ss_cold stays under 1.26 V while rst is held} 1240 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1680 0 0 {name=MV2 L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1650 0 0 {name=l151 sig_type=std_logic lab=hs}
C {devices/lab_pin.sym} 1620 1710 0 0 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 1680 0 0 {name=l153 sig_type=std_logic lab=hs}
C {devices/lab_pin.sym} 1620 1680 0 0 {name=l154 sig_type=std_logic lab=vss}
T {W/L 6/2} 1640 1730 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1680 0 0 {name=cw_hi m=1 value=3f}
C {devices/lab_pin.sym} 2000 1650 0 0 {name=l155 sig_type=std_logic lab=hi_b}
C {devices/lab_pin.sym} 2000 1710 0 0 {name=l156 sig_type=std_logic lab=vss}
T {routing estimate} 2040 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=MHP L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l157 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l158 sig_type=std_logic lab=vreg_hi}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l159 sig_type=std_logic lab=hi_b}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l160 sig_type=std_logic lab=vrect}
T {W/L 0.42/2: long inverter, little crossbar current} 40 1970 0 0 0.2 0.2 {}
T {MHN returns to the stack midpoint hs, not to vss, because hi_b never falls below hs and MHN would otherwise conduct at ff_hot.} -400 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1920 0 0 {name=MHN L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1890 0 0 {name=l161 sig_type=std_logic lab=vreg_hi}
C {devices/lab_pin.sym} 420 1950 0 0 {name=l162 sig_type=std_logic lab=hs}
C {devices/lab_pin.sym} 380 1920 0 0 {name=l163 sig_type=std_logic lab=hi_b}
C {devices/lab_pin.sym} 420 1920 0 0 {name=l164 sig_type=std_logic lab=vss}
T {W/L 0.42/2: source on hs} 440 1970 0 0 0.2 0.2 {}
T {RESET OUTPUT} -40 2050 0 0 0.4 0.4 {}
T {rst_n is a latch powered from vreg and set from the vrect domain. When the rail collapses first, both nfets let go and the latch keeps the reset that was asserted on the way down.} -400 2000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=MRP L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l601 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 20 2190 0 0 {name=l602 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l603 sig_type=std_logic lab=rst_h}
C {devices/lab_pin.sym} 20 2160 0 0 {name=l604 sig_type=std_logic lab=vreg}
T {W/L 0.42/1: weak vreg-side pull-up, the nfets overpower it} 40 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2160 0 0 {name=MRQ L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l605 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 420 2190 0 0 {name=l606 sig_type=std_logic lab=rst_h}
C {devices/lab_pin.sym} 380 2160 0 0 {name=l607 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 420 2160 0 0 {name=l608 sig_type=std_logic lab=vreg}
T {W/L 0.42/1: cross-coupled with MRP, lvt so that it holds the reset state on a collapsing rail} 440 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2160 0 0 {name=MRN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l609 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 820 2190 0 0 {name=l610 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 2160 0 0 {name=l611 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 820 2160 0 0 {name=l612 sig_type=std_logic lab=vss}
T {W/L 1/0.15: sets reset from the vrect domain, lvt so that it still acts on a 0.6 V rail} 840 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2160 0 0 {name=MRM L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l613 sig_type=std_logic lab=rst_h}
C {devices/lab_pin.sym} 1220 2190 0 0 {name=l614 sig_type=std_logic lab=rm_s}
C {devices/lab_pin.sym} 1180 2160 0 0 {name=l615 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 1220 2160 0 0 {name=l616 sig_type=std_logic lab=vss}
T {W/L 2/0.15: releases reset, regular threshold so that a dying rail cannot release} 1240 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2160 0 0 {name=MRM2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2130 0 0 {name=l801 sig_type=std_logic lab=rm_s}
C {devices/lab_pin.sym} 2420 2190 0 0 {name=l802 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 2160 0 0 {name=l803 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 2420 2160 0 0 {name=l804 sig_type=std_logic lab=vss}
T {W/L 2/0.15: in series with MRM and gated by the rail itself} 2440 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2160 0 0 {name=MRIP L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2130 0 0 {name=l617 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 1620 2190 0 0 {name=l618 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 1580 2160 0 0 {name=l619 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1620 2160 0 0 {name=l620 sig_type=std_logic lab=vrect}
T {W/L 1/0.15: rst inverter} 1640 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2160 0 0 {name=MRIN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2130 0 0 {name=l621 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 2020 2190 0 0 {name=l622 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 2160 0 0 {name=l623 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2020 2160 0 0 {name=l624 sig_type=std_logic lab=vss}
T {W/L 1/0.15: rst inverter} 2040 2210 0 0 0.2 0.2 {}
T {POWER GOOD} -40 2290 0 0 0.4 0.4 {}
T {The power-good comparator reads the LDO's trimmed feedback tap against the shared vref, so its level is a fixed fraction of the trimmed vreg. It runs all the time, so its mirror and tail have settled when en rises and its tail cannot kick vref. gb is held at the rail while en is low, so pg reads not good until the comparator itself pulls gb down.} -400 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=MGT L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l901 sig_type=std_logic lab=gtail}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l902 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l903 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l904 sig_type=std_logic lab=vss}
T {W/L 1/16: 5 nA tail, a quarter of MB0} 40 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2400 0 0 {name=MGA L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l905 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l906 sig_type=std_logic lab=gtail}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l907 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l908 sig_type=std_logic lab=vss}
T {W/L 4/8: 32 um2, 1.0 mV of threshold sigma} 440 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2400 0 0 {name=MGB L=8 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l909 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l910 sig_type=std_logic lab=gtail}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l911 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l912 sig_type=std_logic lab=vss}
T {W/L 5/8: 1.25 times MGA, so with the lvt mirror the pair balances with fb about 6 mV below vref at 27 C and 7 mV at 0 C} 840 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2400 0 0 {name=MGLA L=12 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l913 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l914 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l915 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l916 sig_type=std_logic lab=vrect}
T {W/L 8/12: lvt mirror diode, 96 um2 for 1.1 mV of sigma. A regular pfet matched better, but at ss_cold its diode took 15 us to come down from the rail after the reference started, and gb read good with fb 50 mV below vref meanwhile.} 1240 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2400 0 0 {name=MGLB L=12 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 0 {name=l917 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 1620 2430 0 0 {name=l918 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l919 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1620 2400 0 0 {name=l920 sig_type=std_logic lab=vrect}
T {W/L 8/12: gb falls once fb is near vref} 1640 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2400 0 0 {name=MGOE L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2370 0 0 {name=l921 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 2020 2430 0 0 {name=l922 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l923 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2020 2400 0 0 {name=l924 sig_type=std_logic lab=vrect}
T {W/L 1/1: gb high when en is low} 2040 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 2400 0 0 {name=MGTB L=16 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 2370 0 0 {name=l925 sig_type=std_logic lab=gtail}
C {devices/lab_pin.sym} 2420 2430 0 0 {name=l926 sig_type=std_logic lab=gtb}
C {devices/lab_pin.sym} 2380 2400 0 0 {name=l927 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2420 2400 0 0 {name=l928 sig_type=std_logic lab=vss}
T {W/L 7/16: 35 nA more tail while rst is high. At 105 nA reset was released while vreg still climbed on the raised LDO tail, and vreg overshot to 1.29 V at ss_cold.} 2440 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2520 0 0 {name=MGTS L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2490 0 0 {name=l929 sig_type=std_logic lab=gtb}
C {devices/lab_pin.sym} 2420 2550 0 0 {name=l930 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 2520 0 0 {name=l931 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2420 2520 0 0 {name=l932 sig_type=std_logic lab=vss}
T {W/L 1/0.15: tail switch} 2440 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=MGIP L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2610 0 0 {name=l933 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l934 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l935 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 20 2640 0 0 {name=l936 sig_type=std_logic lab=vrect}
T {W/L 0.42/1: small gates on the slow gb} 40 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2640 0 0 {name=MGIN L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2610 0 0 {name=l937 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 420 2670 0 0 {name=l938 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 2640 0 0 {name=l939 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 420 2640 0 0 {name=l940 sig_type=std_logic lab=vss}
T {W/L 0.42/1} 440 2690 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 2640 0 0 {name=cw_gb m=1 value=3f}
C {devices/lab_pin.sym} 800 2610 0 0 {name=l941 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 800 2670 0 0 {name=l942 sig_type=std_logic lab=vss}
T {routing estimate} 840 2690 0 0 0.2 0.2 {}
T {RELEASE LATCH} -40 2770 0 0 0.4 0.4 {}
T {ok_b is the complement of c4 and en and (pg or por_ok), so pg sets por_ok only while the comparator is above its release level, and por_ok then holds itself until c4 or en falls.} -400 2760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=MNG L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2850 0 0 {name=l943 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 20 2910 0 0 {name=l944 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l945 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 2880 0 0 {name=l946 sig_type=std_logic lab=vss}
T {W/L 1/0.15: set by pg} 40 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2880 0 0 {name=MNF L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2850 0 0 {name=l947 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 420 2910 0 0 {name=l948 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 2880 0 0 {name=l949 sig_type=std_logic lab=por_ok}
C {devices/lab_pin.sym} 420 2880 0 0 {name=l950 sig_type=std_logic lab=vss}
T {W/L 1/0.15: held by por_ok} 440 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2880 0 0 {name=MPG L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2850 0 0 {name=l951 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 820 2910 0 0 {name=l952 sig_type=std_logic lab=ok_b}
C {devices/lab_pin.sym} 780 2880 0 0 {name=l953 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 820 2880 0 0 {name=l954 sig_type=std_logic lab=vrect}
T {W/L 1/0.5: long, for low leakage at ff_hot} 840 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2880 0 0 {name=MPF L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2850 0 0 {name=l955 sig_type=std_logic lab=vrect}
C {devices/lab_pin.sym} 1220 2910 0 0 {name=l956 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 1180 2880 0 0 {name=l957 sig_type=std_logic lab=por_ok}
C {devices/lab_pin.sym} 1220 2880 0 0 {name=l958 sig_type=std_logic lab=vrect}
T {W/L 1/0.5} 1240 2930 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 2880 0 0 {name=cw_pg m=1 value=3f}
C {devices/lab_pin.sym} 1600 2850 0 0 {name=l959 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1600 2910 0 0 {name=l960 sig_type=std_logic lab=vss}
T {routing estimate} 1640 2930 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=vrect}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=vreg}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=ib_por}
C {devices/ipin.sym} -600 200 0 0 {name=p6 lab=en}
C {devices/ipin.sym} -600 240 0 0 {name=p7 lab=rst}
C {devices/opin.sym} -600 280 0 0 {name=p8 lab=por_ok}
C {devices/opin.sym} -600 320 0 0 {name=p9 lab=rst_n}
C {devices/opin.sym} -600 360 0 0 {name=p10 lab=vreg_hi}
C {devices/ipin.sym} -600 400 0 0 {name=p11 lab=vref}
C {devices/ipin.sym} -600 440 0 0 {name=p12 lab=fb}
