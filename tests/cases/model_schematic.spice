* two-stage multiplier as xschem writes it, with its capacitance estimates
.subckt multiplier rf vrect vss
Xxcc1 pump1 rf sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
cbottom1 rf vss 8.23f m=1
Xxd1a vss vss pump1 pump1 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=9 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
cwell1a vrect pump1 '1.1e-14*sw_pw_dnw_cj/0.0003824' m=1
Xxd1b pump1 pump1 hold1 hold1 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=9 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
cwell1b vrect hold1 '1.1e-14*sw_pw_dnw_cj/0.0003824' m=1
Xxch1 hold1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
Xxcc2 pump2 rf sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
cbottom2 rf vss 8.23f m=1
Xxd2a hold1 hold1 pump2 pump2 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=9 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
cwell2a vrect pump2 '1.3e-14*sw_pw_dnw_cj/0.0003824' m=1
Xxd2b pump2 pump2 vrect vrect sky130_fd_pr__nfet_01v8_lvt L=0.35 W=9 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
.ends
