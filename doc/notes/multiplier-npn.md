# Multiplier: the diodes' vertical npn

## What failed

With the body on the cathode, a reversed diode forward-biases its anode n+ to p-well junction. The anode n+, the p-well and the deep n-well form a vertical npn, and with every deep n-well on vrect its collector current is taken from the rail. Neither BSIM4 nor Magic's capacitance-only extraction has this device. With the kit's npn added to the views (below), the held rail at -10 dBm falls from 2.57, 2.13 and 2.17 uA to about zero at every corner, and at 0 dBm the rail no longer settles in the regulation range at any corner.

## The device and its model

The kit's nearest model is sky130_fd_pr__npn_05v5_W1p00L1p00 (pins c, b, e, s, a Gummel-Poon level 1 model of a 1 x 1 um emitter). Each diode gets one instance with its collector on the deep n-well net (vrect), its base on the p-well (the diode's cathode), its emitter on the anode and its substrate on vss. The subcircuit passes no area to the device, so it is scaled with m on the kit's subcircuit to the anode diffusion over the model's 1 um2 emitter, m = 1.305 for the 4.5 x 0.29 um inner strip of the 9 um diode. It is an estimate of the drawn structure, not an extraction. The same value goes into `mult`, which sets the model's mismatch spread.

signoff loads the combined library, whose npn is not the one in libs.tech/ngspice. It scales is by 1/(sw_rdn/120)^2 and bf by (sw_pw_rs/3816)^2.2, so the npn follows the resistor corner. From the kit's expressions, bf is 38.7 at tt, about 66 at ss_cold (res high) and about 20 at ff_hot (res low), and is is 0.83 and 1.24 times the typical at ss_cold and ff_hot. The temperature terms are there (xti 1.07, eg 1.188, tbf1 7.8e-3, tnf1, tref 30 C). The model loads at all three corners of signoff's header.

A DC run of one 9/0.35 um diode with its npn (collector 0.7 V above the cathode, a hand deck on `lnet::header`, not kept) gives these currents into the anode and into the collector at a reverse bias.

| Corner | Anode at 0.6 V | Collector at 0.6 V | Anode at 0.7 V | Collector at 0.7 V | Anode at 0.8 V | Collector at 0.8 V |
|---|---|---|---|---|---|---|
| tt | 0.19 uA | 16 nA | 4.1 uA | 0.67 uA | 91 uA | 26 uA |
| ss_cold | 27 nA | 1.2 nA | 0.76 uA | 74 nA | 23 uA | 4.4 uA |
| ff_hot | 2.5 uA | 0.44 uA | 38 uA | 11 uA | 484 uA | 182 uA |

The collector current is 4 to 38 % of the anode current, but the junction's own current only steps back by one node while the collector current leaves the rail. The charge that it puts on an anode has to be pumped up through every diode above again.

## Capacitances of the model

The npn model carries its own junction capacitances, and at m = 1.305 they are larger than the drawn junctions that they stand for. Its cjc (the kit's pw2dn area law on 45.3 um2 per unit) is 15.1 to 21.9 fF from the p-well to the deep n-well, against 11.1 to 15.3 fF for the drawn p-well, and its cjs is 21.1 fF a well to substrate against 19.7 fF drawn. The schematic's generator and layout/multiplier_wells.tcl therefore add only what a drawn well has beyond the npn's own, which for this cell is nothing. The npn's cje (7.2 fF at zero bias) lies across the anode junction that BSIM already carries, and cannot be taken out. Together each pump node carries about 20 fF more than the layout has. An AC run of one diode with its npn at tt put 24.6 fF more on its cathode than the diode alone (13.4 fF).

## Figures

The held rail is the multiplier alone behind the held L-network (bench/lnet.inc as designed without the npn), -10 dBm available, rail held at 1.40 V. The runs without the npn are on the view that the multiplier's own configuration simulates (`signoff sim signoff/multiplier.toml held --corner CORNER -j 1`), those with it on the macro's (`signoff sim signoff/junco_wake.toml held --corner CORNER -j 1`), both extracted, 2026-12-24. The last column uses a copy of the kit's npn with its three capacitances set to zero on the view without the npn, in a deck that is not kept, to show the DC part alone.

| Corner | Without npn (uA, pin dBm) | Kit's npn (uA, pin dBm) | npn without its capacitances (uA) |
|---|---|---|---|
| tt | 2.573, -12.42 | 0.007, -17.61 | 0.450 |
| ss_cold | 2.132, -13.25 | -0.010, -18.14 | 1.101 |
| ff_hot | 2.167, -11.86 | 0.093, -16.34 | -1.939 |

Both parts matter. The model's capacitance detunes the held network (the pin takes 5 dB less), and the collector current alone takes most of the current at tt and more than all of it at ff_hot.

The strong-field rail is the clamp bench at 0 dBm, powered down and unloaded (`signoff sim signoff/junco_wake.toml clamp --corner CORNER -j 1`, extracted multiplier and limiter, 2026-12-24). Without the npn it settles at 1.6315, 1.651 and 1.3615 V (rail_max_v). With it the bench gives no value at any corner, because the rail needs current from the hold at both of its levels.

| Corner | Held current needed at 1.35 V | at 1.65 V | Zero of the line through them | Bench result |
|---|---|---|---|---|
| tt | 24.0 uA | 43.8 uA | 0.99 V | balance level far outside its levels |
| ss_cold | 2.09 uA | 11.5 uA | 1.28 V | judged rail not settled |
| ff_hot | 83.1 uA | 112.0 uA | 0.49 V | balance level far outside its levels |

The zero of the line is an extrapolation, not a settled rail.

From a 1 Ohm source at tt with the rail held at 1.40 V, the multiplier with the kit's npn gives at most 1.0 uA (at 0.70 V of pin amplitude), and -384 uA at 1.0 V. The L-network can therefore not be designed again at 4 uA (`make lnet` finds no amplitude), and bench/lnet.inc stays as it was. The same walk with the npn without its capacitances peaks at 0.94 uA, so the collector current alone sets that limit.

The model bench (`signoff sim signoff/junco_wake.toml model --corner tt -j 1`, 2026-12-24) gives 0.0068 uA on transistors and -0.0002 uA from the model at the held point, so model_held reads 102.7 % and is missed, because both sides are near zero.

## Fix

The collector's drop is the rail minus the anode, up to 1.4 V, and its current is lost to the rail whatever N and W are. Both deep n-wells of each stage are now tied to the stage's hold node (vrect for the last stage), which changes the plan. The second diode's npn then has its collector on its base and steps back by one diode like the junction, and the first one's takes its charge from the hold node just above its cathode. No deep n-well swings with a pump node, and none goes below vss. The pump well's junction now sits near zero bias (15.3 fF drawn instead of 11.1 to 15.3 fF), and the deep n-wells' substrate capacitance moves from vrect to the hold nodes. DRC and LVS of the redrawn cell pass (`signoff run signoff/multiplier.toml -j 1`, 2026-12-24).

The L-network was designed again on this view at tt (`make lnet`, 17.76 - j174.2 Ohm at 4 uA, 3.56 pF and 34.6 nH). The same benches as above then give the following (extracted, 2026-12-24).

| Corner | Held rail at -10 dBm (uA, pin dBm) | 0 dBm rail |
|---|---|---|
| tt | 0.467, -13.17 | no value: not settled after two attempts, last level 1.571 V with 0.020 uA left |
| ss_cold | 0.054, -13.30 | no value: not settled after two attempts, last level 1.619 V with 0.080 uA left |
| ff_hot | 0.764, -13.53 | 1.3908 V |

The strong field is mostly mended. At ff_hot the rail now settles at 1.391 V, 9 mV short of the 1.40 V floor, against 1.3615 V for the cell without the npn on the old network. At tt and ss_cold it stays near 1.57 and 1.62 V, although the bench does not accept those levels as settled. The -10 dBm point is not mended. The same view with the capacitance-free copy of the npn, behind a network designed for it at 4 uA with the pump wells still at their earlier bias, gives 2.36, 1.84 and 2.05 uA (a deck that is not kept), so with the hold-node tie the collector current costs only 0.1 to 0.3 uA, and the rest of the loss comes from the model's junction capacitances that double the drawn ones. Whether those capacitances are kept in the views is open.
