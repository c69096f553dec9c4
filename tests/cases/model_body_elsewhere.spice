* two-stage multiplier whose first diode has its body on the rail
.subckt multiplier rf vrect vss
X1 pump1 rf sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X2 pump2 rf sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Xdiode_pump1 vss vss pump1 vrect sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 nf=2
Xdiode_pump2 pump1 pump1 pump2 pump2 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 nf=2
.ends multiplier
