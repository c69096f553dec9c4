v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=rf dir=in}
L 7 -80 0 -60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=vrect dir=out}
L 7 60 0 80 0 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 7 0 40 0 60 {}
T {@symname} -45 -30 0 0 0.2 0.2 {}
T {@name} -45 15 0 0 0.2 0.2 {}
T {rf} -55 -5 0 0 0.15 0.15 {}
T {vrect} 25 -5 0 0 0.15 0.15 {}
T {vss} -8 25 0 0 0.15 0.15 {}
