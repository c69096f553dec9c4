v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 260 60 260 {}
L 4 -60 -20 -60 260 {}
L 4 60 -20 60 260 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vrect dir=inout}
L 7 -80 0 -60 0 {}
T {vrect} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 7 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vref dir=in}
L 7 -80 40 -60 40 {}
T {vref} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ib_ldo dir=in}
L 7 -80 60 -60 60 {}
T {ib_ldo} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=en dir=in}
L 7 -80 80 -60 80 {}
T {en} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=boost dir=in}
L 7 -80 100 -60 100 {}
T {boost} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=rst dir=in}
L 7 -80 120 -60 120 {}
T {rst} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=trim0 dir=in}
L 7 -80 140 -60 140 {}
T {trim0} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=trim1 dir=in}
L 7 -80 160 -60 160 {}
T {trim1} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=trim2 dir=in}
L 7 -80 180 -60 180 {}
T {trim2} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=trim3 dir=in}
L 7 -80 200 -60 200 {}
T {trim3} -55 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=vreg dir=out}
L 7 -80 220 -60 220 {}
T {vreg} -55 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=fb dir=out}
L 7 -80 240 -60 240 {}
T {fb} -55 234 0 0 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
