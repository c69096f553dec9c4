v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vrect dir=inout}
L 7 -100 -60 -80 -60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
L 7 -100 60 -80 60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vref dir=in}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ib_lim dir=in}
L 7 -100 20 -80 20 {}
B 5 97.5 -2.5 102.5 2.5 {name=ref_ok dir=in}
L 7 80 0 100 0 {}
T {vrect} -75 -70 0 0 0.2 0.2 {}
T {vss} -75 50 0 0 0.2 0.2 {}
T {vref} -75 -30 0 0 0.2 0.2 {}
T {ib_lim} -75 10 0 0 0.2 0.2 {}
T {ref_ok} 75 -10 0 1 0.2 0.2 {}
T {@symname} -30 -50 0 0 0.25 0.25 {}
T {@name} -75 -105 0 0 0.2 0.2 {}
