v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DIVIDER} -40 -120 0 0 0.4 0.4 {}
T {OTA AND ADAPTIVE BIAS} -40 480 0 0 0.4 0.4 {}
T {CLAMP AND COMPENSATION} -40 1080 0 0 0.4 0.4 {}
T {START-UP HOLD} 1160 1080 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vrect}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=ib_lim}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=ref_ok}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=R1 W=0.35 L=1960 model=res_xhigh_po spiceprefix=X mult=1}
T {0.35 x 1960: unit of 6, 13.4 MOhm, 19 nA for the chain at 1.5 V} 30 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vrect}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=d1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 400 0 0 0 {name=R2 W=0.35 L=1960 model=res_xhigh_po spiceprefix=X mult=1}
T {unit} 430 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l4 lab=d1}
C {devices/lab_pin.sym} 400 30 0 0 {name=l5 lab=d2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 800 0 0 0 {name=R3 W=0.35 L=1960 model=res_xhigh_po spiceprefix=X mult=1}
T {unit} 830 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l7 lab=d2}
C {devices/lab_pin.sym} 800 30 0 0 {name=l8 lab=d3}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 0 0 0 {name=R4 W=0.35 L=1960 model=res_xhigh_po spiceprefix=X mult=1}
T {unit, four on top for a 1/3 tap} 1230 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l10 lab=d3}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l11 lab=tap}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 0 0 0 {name=R5 W=0.35 L=1960 model=res_xhigh_po spiceprefix=X mult=1}
T {unit} 1630 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l13 lab=tap}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l14 lab=d5}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2000 0 0 0 {name=R6 W=0.35 L=1960 model=res_xhigh_po spiceprefix=X mult=1}
T {unit} 2030 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l16 lab=d5}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1a model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {two 16 x 16 units (512 um2): 1.05 pF across the top leg, a lead above the divider pole that outweighs the rail coupled into vref through the OTA pair. C1 and C2 are half of what the 40 MOhm divider had, so the lead keeps its time constant. At full size the rail lagged its level by about 0.16 V while it crept at 2 mV/us, and took some 85 us to settle.} 30 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=C1b model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 270 0 0 {name=l87 lab=tap}
C {devices/lab_pin.sym} 200 330 0 0 {name=l88 lab=vrect}
C {devices/lab_pin.sym} 0 270 0 0 {name=l19 lab=tap}
C {devices/lab_pin.sym} 0 330 0 0 {name=l20 lab=vrect}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
T {15.6 x 15.6: with C1 and the OTA gate, the tap takes about half of the rail at high frequency} 430 250 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 270 0 0 {name=l21 lab=tap}
C {devices/lab_pin.sym} 400 330 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=Mp1 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L 1/4: replica mirror diode} 840 530 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 570 0 0 {name=l31 lab=vrect}
C {devices/lab_pin.sym} 780 600 0 0 {name=l32 lab=bp}
C {devices/lab_pin.sym} 820 630 0 0 {name=l33 lab=bp}
C {devices/lab_pin.sym} 820 600 0 0 {name=l34 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=Mp2 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L 5/4: five times the replica into the tail, on top of the 10 nA floor that ib_lim feeds straight in} 1240 530 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l35 lab=vrect}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l36 lab=bp}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l37 lab=ib_lim}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l38 lab=vrect}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=Mn3 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {W/L 0.42/16: clamp replica near 1/1500, tail near 1/300 of the clamp} 1640 530 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l39 lab=bp}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l40 lab=out}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=Mp3 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L 8/4: input pair, area for 8 mV of rail offset (1 sigma)} 40 830 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l43 lab=ib_lim}
C {devices/lab_pin.sym} -20 900 0 0 {name=l44 lab=tap}
C {devices/lab_pin.sym} 20 930 0 0 {name=l45 lab=n1}
C {devices/lab_pin.sym} 20 900 0 0 {name=l46 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=Mp4 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L 8/4: input pair} 440 830 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 870 0 0 {name=l47 lab=ib_lim}
C {devices/lab_pin.sym} 380 900 0 0 {name=l48 lab=vref}
C {devices/lab_pin.sym} 420 930 0 0 {name=l49 lab=out}
C {devices/lab_pin.sym} 420 900 0 0 {name=l50 lab=vrect}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 900 0 0 {name=Mn4 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {W/L 2/8: load mirror, pulls out to vss below onset} 840 830 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 870 0 0 {name=l51 lab=n1}
C {devices/lab_pin.sym} 780 900 0 0 {name=l52 lab=n1}
C {devices/lab_pin.sym} 820 930 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=Mn5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {W/L 2/8: load mirror} 1240 830 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l55 lab=out}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l56 lab=n1}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mn6 L=0.5 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {W/L 40/0.5: 1 mA at 1.95 V with about 1 V of gate at ss_cold, weak inversion at 10 uA} 40 1130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l59 lab=vrect}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l60 lab=out}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=C3 model=cap_mim_m3_1 W=26.9 L=26.9 MF=1 spiceprefix=X}
T {one 26.9 x 26.9 unit (724 um2): 1.5 pF Miller capacitor, OTA output dominant at 10 uA. At 3 pF the 10 nA floor took about 300 us to lift the clamp gate from zero, longer than a held rail settles in the macro} 430 1150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l63 lab=out}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l64 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=Mp5 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L 0.42/4 lvt: holds the clamp gate down on a fast rail below 0.7 V at ss_cold (0.42/20 let it park at 0.67 V), and draws 2.1 to 3.6 uA at 1.4 V until ref_ok} 1240 1130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l65 lab=vrect}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l66 lab=ref_ok}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l67 lab=hold}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l68 lab=vrect}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=Mn7 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {W/L 0.42/8: releases the hold on a full ref_ok} 1640 1130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l69 lab=hold}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l70 lab=ref_ok}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1200 0 0 {name=Mn8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {W/L 2/0.5 lvt: holds out low until ref_ok, stronger than the OTA and the Miller current of C3 on a 0.6 V rail} 2040 1130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l73 lab=out}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l74 lab=hold}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=Mn9 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {W/L 4/1 on half the rail: releases the hold above 1.23 / 1.28 / 1.15 V (tt / ss_cold / ff_hot), where the reference runs, so the clamp guards the rail before ref_ok} 2440 1130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l83 lab=hold}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l84 lab=d3}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l86 lab=vss}
