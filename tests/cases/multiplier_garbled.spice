* extracted netlist cut off before its end
.subckt multiplier rf vrect vss
X0 vss vss pump1 pump1 sky130_fd_pr__nfet_01v8_lvt ad=1.305 pd=9.58 as=0.6525 ps=4.79 w=4.5 l=0.35
X2 hold1 pump1 pump1 node7 sky130_fd_pr__nfet_01v8_lvt ad=1.305 pd=9.58 as=0.6525 ps=4.79 w=4.5 l=0.35
