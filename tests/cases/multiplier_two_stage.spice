* two-stage multiplier as Magic extracts it, fingers apart
.subckt multiplier rf vrect vss
X0 vss vss pump1 pump1 sky130_fd_pr__nfet_01v8_lvt ad=0.6525 pd=4.79 as=1.305 ps=9.58 w=4.5 l=0.35
X1 pump1 vss vss pump1 sky130_fd_pr__nfet_01v8_lvt ad=1.305 pd=9.58 as=0.6525 ps=4.79 w=4.5 l=0.35
X2 hold1 pump1 pump1 hold1 sky130_fd_pr__nfet_01v8_lvt ad=1.305 pd=9.58 as=0.6525 ps=4.79 w=4.5 l=0.35
X3 pump1 pump1 hold1 hold1 sky130_fd_pr__nfet_01v8_lvt ad=0.6525 pd=4.79 as=1.305 ps=9.58 w=4.5 l=0.35
X4 pump2 hold1 hold1 pump2 sky130_fd_pr__nfet_01v8_lvt ad=1.305 pd=9.58 as=0.6525 ps=4.79 w=4.5 l=0.35
X5 hold1 hold1 pump2 pump2 sky130_fd_pr__nfet_01v8_lvt ad=0.6525 pd=4.79 as=1.305 ps=9.58 w=4.5 l=0.35
X6 vrect pump2 pump2 vrect sky130_fd_pr__nfet_01v8_lvt ad=1.305 pd=9.58 as=0.6525 ps=4.79 w=4.5 l=0.35
X7 pump2 pump2 vrect vrect sky130_fd_pr__nfet_01v8_lvt ad=0.6525 pd=4.79 as=1.305
+ ps=9.58 w=4.5 l=0.35
X8 pump1 rf sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X9 pump2 rf sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X10 hold1 vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X11 vrect vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 rf vss 2.2e-14
.ends
