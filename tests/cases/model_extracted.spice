* two-stage multiplier as layout/multiplier_wells.tcl writes Magic's extraction
.subckt multiplier rf vrect vss
X1 rf pump1 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X2 pump2 rf sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X3 hold1 vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 pump1 rf 3.6e-14
Cw1 pump2 rf 3.6e-14
Cw2 hold1 pump1 2.0e-15
Cw3 pump1 vss 6.0e-15
Cw4 pump2 vss 6.0e-15
Cw5 rf vss 1.0e-13
Cw6 rf vrect 4.0e-15
Cw7 hold1 rf 5e-17
Cw8 pump1 pump2 1e-16
Cwell_pump1 vrect pump1 1.1e-14
Cwell_pump2 vrect pump2 1.3e-14
Xdiode_hold1 pump1 pump1 hold1 hold1 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
Xdiode_pump1 vss vss pump1 vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
Xdiode_pump2 hold1 hold1 pump2 pump2 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
Xdiode_vrect pump2 pump2 vrect vrect sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
.ends multiplier
