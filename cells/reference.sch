v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE} -40 -120 0 0 0.4 0.4 {}
T {VREF BRANCH} 760 -120 0 0 0.4 0.4 {}
T {REF_OK DETECTOR} 1160 -120 0 0 0.4 0.4 {}
T {BIAS OUTPUTS} 1560 -120 0 0 0.4 0.4 {}
T {START-UP AND TIMER} -40 1380 0 0 0.4 0.4 {}
T {BUFFERS} -40 780 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vrect}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=vref}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=ib_ldo}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=ib_por}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ib_lim}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=ref_ok}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mp1a L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L 4 x 0.42/20 in series: core mirror, long and narrow so that gm/I is 5 /V, 1.3 % of current for the pair} 40 -70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l201 lab=vrect}
C {devices/lab_pin.sym} 20 30 0 0 {name=l202 lab=mp1_1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l203 lab=pg}
C {devices/lab_pin.sym} 20 0 0 0 {name=l204 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=Mp1b L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l205 lab=mp1_1}
C {devices/lab_pin.sym} 120 30 0 0 {name=l206 lab=mp1_2}
C {devices/lab_pin.sym} 80 0 0 0 {name=l207 lab=pg}
C {devices/lab_pin.sym} 120 0 0 0 {name=l208 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=Mp1c L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l209 lab=mp1_2}
C {devices/lab_pin.sym} 220 30 0 0 {name=l210 lab=mp1_3}
C {devices/lab_pin.sym} 180 0 0 0 {name=l211 lab=pg}
C {devices/lab_pin.sym} 220 0 0 0 {name=l212 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=Mp1d L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l213 lab=mp1_3}
C {devices/lab_pin.sym} 320 30 0 0 {name=l214 lab=ng}
C {devices/lab_pin.sym} 280 0 0 0 {name=l215 lab=pg}
C {devices/lab_pin.sym} 320 0 0 0 {name=l216 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=Mp2a L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L 4 x 0.42/20 in series: mirror diode, same as Mp1} 440 -70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l217 lab=vrect}
C {devices/lab_pin.sym} 420 30 0 0 {name=l218 lab=mp2_1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l219 lab=pg}
C {devices/lab_pin.sym} 420 0 0 0 {name=l220 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=Mp2b L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l221 lab=mp2_1}
C {devices/lab_pin.sym} 520 30 0 0 {name=l222 lab=mp2_2}
C {devices/lab_pin.sym} 480 0 0 0 {name=l223 lab=pg}
C {devices/lab_pin.sym} 520 0 0 0 {name=l224 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=Mp2c L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l225 lab=mp2_2}
C {devices/lab_pin.sym} 620 30 0 0 {name=l226 lab=mp2_3}
C {devices/lab_pin.sym} 580 0 0 0 {name=l227 lab=pg}
C {devices/lab_pin.sym} 620 0 0 0 {name=l228 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=Mp2d L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l229 lab=mp2_3}
C {devices/lab_pin.sym} 720 30 0 0 {name=l230 lab=pg}
C {devices/lab_pin.sym} 680 0 0 0 {name=l231 lab=pg}
C {devices/lab_pin.sym} 720 0 0 0 {name=l232 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=Mp3a L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L 4 x 0.42/20 in series: copy of the core current for vref, matched to Mp2} 840 -70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l233 lab=vrect}
C {devices/lab_pin.sym} 820 30 0 0 {name=l234 lab=mp3_1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l235 lab=pg}
C {devices/lab_pin.sym} 820 0 0 0 {name=l236 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=Mp3b L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l237 lab=mp3_1}
C {devices/lab_pin.sym} 920 30 0 0 {name=l238 lab=mp3_2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l239 lab=pg}
C {devices/lab_pin.sym} 920 0 0 0 {name=l240 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=Mp3c L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l241 lab=mp3_2}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l242 lab=mp3_3}
C {devices/lab_pin.sym} 980 0 0 0 {name=l243 lab=pg}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l244 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=Mp3d L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l245 lab=mp3_3}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l246 lab=vref}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l247 lab=pg}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l248 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Mp4 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L 1/4: copy of the Mn9 current against Mn4, short for a fast mirror} 1240 -70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vrect}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 lab=det}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=dm}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=Mp10 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L 1/4: detector mirror diode, same as Mp4} 1240 -370 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l17 lab=vrect}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l18 lab=dm}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l19 lab=dm}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l20 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=Mp5a L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L 8 x 0.42/20 in series: 10 nA to the LDO, two stacks as Mp2 so the ratio holds over the corners} 1640 -70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l249 lab=vrect}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l250 lab=mp5_1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l251 lab=pg}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l252 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=Mp5b L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l253 lab=mp5_1}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l254 lab=mp5_2}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l255 lab=pg}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l256 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=Mp5c L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l257 lab=mp5_2}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l258 lab=mp5_3}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l259 lab=pg}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l260 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 0 0 0 {name=Mp5d L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l261 lab=mp5_3}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l262 lab=mp5_4}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l263 lab=pg}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l264 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=Mp6a L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L 4 x 0.42/20 in series: 20 nA to the POR} 2040 -70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l265 lab=vrect}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l266 lab=mp6_1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l267 lab=pg}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l268 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=Mp6b L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l269 lab=mp6_1}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l270 lab=mp6_2}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l271 lab=pg}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l272 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=Mp6c L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l273 lab=mp6_2}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l274 lab=mp6_3}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l275 lab=pg}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l276 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 0 0 0 {name=Mp6d L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l277 lab=mp6_3}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l278 lab=ib_por}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l279 lab=pg}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l280 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=Mp7a L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L 8 x 0.42/20 in series: 10 nA to the limiter, its OTA floor} 2440 -70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l281 lab=vrect}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l282 lab=mp7_1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l283 lab=pg}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l284 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 0 0 0 {name=Mp7b L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l285 lab=mp7_1}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l286 lab=mp7_2}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l287 lab=pg}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l288 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 0 0 0 {name=Mp7c L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l289 lab=mp7_2}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l290 lab=mp7_3}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l291 lab=pg}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l292 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 0 0 0 {name=Mp7d L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l293 lab=mp7_3}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l294 lab=mp7_4}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l295 lab=pg}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l296 lab=vrect}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=Mn1 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {W/L 4/16: unit of K = 8, 64 um2 so that the pair with Mn2 adds 0.7 mV to the 70 mV on R1} 40 230 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 lab=ng}
C {devices/lab_pin.sym} 20 330 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l35 lab=ng}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=Mn2 L=16 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {W/L 32/16: K = 8 units, ln K sets 70 mV across R1} 440 230 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 270 0 0 {name=l37 lab=pg}
C {devices/lab_pin.sym} 420 330 0 0 {name=l38 lab=ns}
C {devices/lab_pin.sym} 380 300 0 0 {name=l39 lab=ng}
C {devices/lab_pin.sym} 420 300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=Mn3 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {W/L 4/16: CTAT Vgs, density as Mn1, 64 um2 for 0.7 mV on vref} 840 230 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 270 0 0 {name=l41 lab=nv}
C {devices/lab_pin.sym} 820 330 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 780 300 0 0 {name=l43 lab=nv}
C {devices/lab_pin.sym} 820 300 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=Mn4 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {W/L 4/16: twice Mn9 over R3, trips near half the core current} 1240 230 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l45 lab=det}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l46 lab=nk}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l47 lab=ng}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=Mn9 L=16 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {W/L 2/16: half-unit copy of Mn1 read from ng, 10 nA} 1240 530 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l49 lab=dm}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l51 lab=ng}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=Mn5 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {W/L 0.42/0.5: off-state leak, holds det low while the core is off} 1640 230 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l53 lab=det}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R1 W=0.35 L=3600 model=res_high_po spiceprefix=X mult=1}
T {0.35 x 3600: 3.7 MOhm, 20 nA at tt} 30 550 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 570 0 0 {name=l57 lab=ns}
C {devices/lab_pin.sym} 0 630 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R2 W=0.35 L=10780 model=res_high_po spiceprefix=X mult=1}
T {0.35 x 10780: PTAT part of vref, ratio to R1 sets the temperature slope, vref 0.59 V at tt with Mn3 at L = 16 um} 430 550 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 570 0 0 {name=l60 lab=vref}
C {devices/lab_pin.sym} 400 630 0 0 {name=l61 lab=nv}
C {devices/lab_pin.sym} 380 600 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=R3 W=0.35 L=8000 model=res_high_po spiceprefix=X mult=1}
T {0.35 x 8000: 2.2 of R1 for the half-unit detector, trips near a third of the core current so that det stays high under mismatch} 830 550 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 570 0 0 {name=l63 lab=nk}
C {devices/lab_pin.sym} 800 630 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 780 600 0 0 {name=l65 lab=vss}
C {devices/capa.sym} 1600 600 0 0 {name=cw_pg m=1 value=3f}
T {routing estimate} 1630 550 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l66 lab=pg}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l67 lab=vss}
C {devices/capa.sym} 2000 600 0 0 {name=cw_ng m=1 value=3f}
T {routing estimate} 2030 550 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l68 lab=ng}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l69 lab=vss}
C {devices/capa.sym} 2400 600 0 0 {name=cw_det m=1 value=2f}
T {routing estimate} 2430 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=XCD model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {5x5 um MIM, 50 fF: holds det low while a slow rail rises with the core off, against about 10 fF from det to the rail in Mp4 and Mp8} 2430 250 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l400 lab=det}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l401 lab=vss}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l70 lab=det}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l71 lab=vss}
C {devices/capa.sym} 2400 1500 0 0 {name=cw_dly m=1 value=2f}
T {routing estimate} 2430 1450 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2400 1470 0 0 {name=l72 lab=dly}
C {devices/lab_pin.sym} 2400 1530 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=Mn6 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {W/L 0.42/16: start-up path from pg into ng while start is high} 40 1430 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l74 lab=pg}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l75 lab=ng}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l76 lab=start}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=Mp11a L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L 4 x 0.42/20 in series: core copy charging the ref_ok delay} 440 1430 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l297 lab=vrect}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l298 lab=mp11_1}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l299 lab=pg}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l300 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1500 0 0 {name=Mp11b L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l301 lab=mp11_1}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l302 lab=mp11_2}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l303 lab=pg}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l304 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1500 0 0 {name=Mp11c L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l305 lab=mp11_2}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l306 lab=mp11_3}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l307 lab=pg}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l308 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1500 0 0 {name=Mp11d L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 0 0 {name=l309 lab=mp11_3}
C {devices/lab_pin.sym} 720 1530 0 0 {name=l310 lab=dly}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l311 lab=pg}
C {devices/lab_pin.sym} 720 1500 0 0 {name=l312 lab=vrect}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=Mn10 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {W/L 0.42/1: holds the delay empty while start is high} 840 1430 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l82 lab=dly}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l84 lab=start}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=Mn11 L=20 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {W/L 14/20: delay gate capacitance, holds ref_ok for 45 to 63 us until vref and the POR copy of it have charged} 1240 1430 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l88 lab=dly}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=Mp8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L 1/1: lvt so that it switches at 1.0 V at ss_cold} 40 830 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l90 lab=vrect}
C {devices/lab_pin.sym} 20 930 0 0 {name=l91 lab=start}
C {devices/lab_pin.sym} -20 900 0 0 {name=l92 lab=det}
C {devices/lab_pin.sym} 20 900 0 0 {name=l93 lab=vrect}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=Mn7 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {W/L 0.42/4: weak pull-down keeps start high until det is well up} 440 830 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 870 0 0 {name=l94 lab=start}
C {devices/lab_pin.sym} 420 930 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 380 900 0 0 {name=l96 lab=det}
C {devices/lab_pin.sym} 420 900 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=Mp12 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L 1/4: slow input, long channel limits the crossover current} 840 830 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 870 0 0 {name=l98 lab=vrect}
C {devices/lab_pin.sym} 820 930 0 0 {name=l99 lab=rdy_b}
C {devices/lab_pin.sym} 780 900 0 0 {name=l100 lab=dly}
C {devices/lab_pin.sym} 820 900 0 0 {name=l101 lab=vrect}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=Mn12 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {W/L 0.42/4: as Mp12} 1240 830 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l102 lab=rdy_b}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l104 lab=dly}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 900 0 0 {name=Mp9 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L 1/1: output inverter} 1640 830 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l106 lab=vrect}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l107 lab=ref_ok}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l108 lab=rdy_b}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l109 lab=vrect}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=Mn8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {W/L 0.42/1: output inverter} 2040 830 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l110 lab=ref_ok}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l112 lab=rdy_b}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=Mp5e L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l600 lab=mp5_4}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l601 lab=mp5_5}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l602 lab=pg}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l603 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 0 {name=Mp5f L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -330 0 0 {name=l604 lab=mp5_5}
C {devices/lab_pin.sym} 1720 -270 0 0 {name=l605 lab=mp5_6}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l606 lab=pg}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l607 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -300 0 0 {name=Mp5g L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l608 lab=mp5_6}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l609 lab=mp5_7}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l610 lab=pg}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l611 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -300 0 0 {name=Mp5h L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -330 0 0 {name=l612 lab=mp5_7}
C {devices/lab_pin.sym} 1920 -270 0 0 {name=l613 lab=ib_ldo}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l614 lab=pg}
C {devices/lab_pin.sym} 1920 -300 0 0 {name=l615 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -300 0 0 {name=Mp7e L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=l616 lab=mp7_4}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l617 lab=mp7_5}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l618 lab=pg}
C {devices/lab_pin.sym} 2420 -300 0 0 {name=l619 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -300 0 0 {name=Mp7f L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -330 0 0 {name=l620 lab=mp7_5}
C {devices/lab_pin.sym} 2520 -270 0 0 {name=l621 lab=mp7_6}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l622 lab=pg}
C {devices/lab_pin.sym} 2520 -300 0 0 {name=l623 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -300 0 0 {name=Mp7g L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -330 0 0 {name=l624 lab=mp7_6}
C {devices/lab_pin.sym} 2620 -270 0 0 {name=l625 lab=mp7_7}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l626 lab=pg}
C {devices/lab_pin.sym} 2620 -300 0 0 {name=l627 lab=vrect}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -300 0 0 {name=Mp7h L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -330 0 0 {name=l628 lab=mp7_7}
C {devices/lab_pin.sym} 2720 -270 0 0 {name=l629 lab=ib_lim}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l630 lab=pg}
C {devices/lab_pin.sym} 2720 -300 0 0 {name=l631 lab=vrect}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 300 0 0 {name=XCR model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {5x5 um MIM, 50 fF: keeps ref_ok below half the rail while the rail ramps from zero. Without it the output inverter's leakage left ref_ok near half the rail below 0.4 V at ff_hot.} 2830 250 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2800 270 0 0 {name=l402 lab=ref_ok}
C {devices/lab_pin.sym} 2800 330 0 0 {name=l403 lab=vss}
