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

The strong field is mostly mended. At ff_hot the rail now settles at 1.391 V, 9 mV short of the 1.40 V floor, against 1.3615 V for the cell without the npn on the old network. At tt and ss_cold it stays near 1.57 and 1.62 V, although the bench does not accept those levels as settled. The -10 dBm point is not mended. Most of that loss came from the model's junction capacitances, and the rest from the second diode's collector current, which the hold-node tie still took back one step. Both are dealt with below.

## Capacitance-free copy of the npn

The kit's npn counts junctions twice. Its cje lies across the anode n+ to p-well junction that BSIM's drain junction already carries, and its cjc and cjs stand for the p-well to deep n-well and deep n-well to substrate junctions that the schematic's estimates and the extraction's well estimates carry. That is about 20 fF too much on every pump node, or about 0.21 pF at a pin of 0.99 pF.

model/npn_copy.tcl writes a copy of the kit's subcircuit with cjc, cje and cjs at zero, named junco_npn_dc, from the kit's combined model file (libs.tech/combined/continuous/models_bjt.spice) into `$(NPN_DIR)`, by default /tmp/junco-wake-npn, outside the tree. The Makefile writes it before the netlists. Every other line is the kit's, so is and bf keep their expressions in sw_func_rdn, sw_func_pw_rs and sw_pw_rs_mc and follow the corner of whichever header loads the copy, and the transit time tf stays. A DC run of both at m = 1.305 with 0.7 V on the base and 1.4 V on the collector (a hand deck on `lnet::header`, not kept, 2026-12-24) gives the same collector current at every corner, 0.674 uA, 73.9 nA and 10.94 uA at tt, ss_cold and ff_hot. An AC run at 0.3 V gives 31.1 fF at the kit npn's base and none at the copy's.

signoff does not take the copy. A cell's views may hold kit devices, resistors and capacitors only, and the extracted view must match the schematic device by device. With the copy in the extracted view the held bench stops with "Qjunco_npn_dc is no kit device, resistor or capacitor", with the copy in the configuration's [spice] include it stops because junco_npn_dc is not defined, and with the kit's npn in the extraction but not in the schematic it finds the npns unmatched. Instance parameters cannot zero the kit's capacitances either, because its subcircuit takes only mult (the run with sw_func_pw_dnw_cj=0 and the like on the instance gave the same 31.1 fF). So:

- the schematic and the two views that signoff simulates keep the kit's npn, with the drawn wells' estimates less its cjc and cjs as before, and about 20 fF too much on each pump node,
- `make layout` also writes build/layout/multiplier/multiplier_dc.spice (`multiplier_wells.tcl -copy`), the same extraction with the copy and every drawn well whole, including the deep n-wells' sidewall to substrate that Magic leaves out (its tech file gives a deep n-well an area capacitance only),
- `make lnet` designs on that view, and `tclsh bench/lnet.tcl hand CORNER [DBM [VIEW]]` runs the held bench on it outside signoff.

Whether the copy can enter the views is a question for the lock's owner.

## Tie of each deep n-well

Stage k has its first diode from hold(k-1) to pump k, with its p-well on pump k, and its second from pump k to hold k, with its p-well on hold k. The pump node swings from about a diode drop below hold(k-1) to a diode drop above hold k. An npn's collector current flows from its deep n-well's node into its emitter, the diode's anode, while the diode is reversed.

- The second diode's npn has its emitter on pump k and its base on hold k. It conducts at the trough of pump k, while the first diode conducts from hold(k-1) into pump k. With its deep n-well on hold k, its collector current came from hold k, a step back like its base current, so the diode lost (1 + bf) times its junction's current. With the deep n-well on hold(k-1) the collector current flows from hold(k-1) into pump k alongside the first diode's, which is forward charge, and only the base current is lost. Its collector junction is then forward biased by one stage step (0.117 V at 1.40 V, up to 0.17 V at 0 dBm), well below the level at which it injects.
- The first diode's npn has its emitter on hold(k-1) and its base on pump k, and conducts at the crest of pump k. Its collector current would be forward charge only from a node below hold(k-1), and every hold node there lies two steps and a diode drop or more below the crest, where the p-well would conduct into its deep n-well. pump(k-1) is in phase with pump k and would serve, but a deep n-well there puts its 40 to 50 fF to substrate on a pump node. The deep n-well therefore stays on hold k, the lowest node that keeps the p-well reversed for most of the cycle, and its collector current steps back two diodes. hold(k+1) would cost four diodes and vrect up to 2N.

In the chain model (diode::collector_weight) the pair now gains half a collector current a diode against the sweep's step back, where the hold-node tie lost half a one. The layout ties the second diode's ring by an m2 jog above the first one's strap and an m3 drop onto the stage's input link, so the first stage's second deep n-well sits on vss. DRC and LVS pass (`signoff run signoff/multiplier.toml --only drc,lvs`, 2026-12-24).

## Forward bias of the wells at 0 dBm

`tclsh bench/well_bias.tcl CORNER 0 RAIL` drives the view with the npn copy from 0 dBm available through the held network, with the rail held at the level the limiter keeps at 0 dBm, and reads the largest forward bias of every p-well against its deep n-well over the last 100 cycles of 2 us (2026-12-24).

| Corner | Rail held at (V) | Pump wells, first diodes (V) | Hold wells, second diodes (V) |
|---|---|---|---|
| tt | 1.63 | 0.685 to 0.704 | 0.136 to 0.165 |
| ss_cold | 1.65 | 0.723 to 0.743 | 0.138 to 0.163 |
| ff_hot | 1.39 | 0.635 to 0.652 | 0.116 to 0.149 |

The largest values are at pump12 on vrect and vrect on hold11. A pump well follows its node to a diode drop above hold k, where its deep n-well sits, so it forward-biases at every crest by the second diode's forward drop. That junction conducts alongside the second diode, in the forward direction, but the p-well, the deep n-well and the substrate form a pnp that takes part of it to vss. Neither the junction's DC current nor that pnp is in any view. The hold wells stay near one step, where neither conducts.

## Scale of the npn

The npn is scaled by the anode strip's area, m = 1.305. The strip's perimeter is 1.84 times the model emitter's, and the lateral npn to the n-well ring is not modelled. With every npn at m = 2.40 on the view with the copy, the held rail at -10 dBm is 2.647, 2.231 and 2.475 uA at tt, ss_cold and ff_hot, against 2.660, 2.245 and 2.352 uA at m = 1.305 (`tclsh bench/lnet.tcl hand CORNER -10 VIEW`, 2026-12-24). With the new tie a larger npn costs 0.014 uA at most and gains 0.12 uA at ff_hot.

## Figures with the new tie

All are extracted, 2026-12-24, behind the network designed on the view with the copy at 2.5 uA (11.28 - j231.6 Ohm). The held rail without the npn comes from `signoff sim signoff/multiplier.toml held --corner CORNER -j 1`, with the kit's npn from `signoff sim signoff/junco_wake.toml held --corner CORNER -j 1`, and with the copy from `tclsh bench/lnet.tcl hand CORNER`. The 0 dBm rail is the strong bench, awake and loaded, `signoff sim signoff/junco_wake.toml strong --corner CORNER -j 1` (rail_max_v), which signoff runs on the kit's npn only. The column without the npn ran the same bench on a configuration that is not kept, the macro's with the multiplier's view without the npn.

| Corner | Held rail at -10 dBm, no npn / copy / kit's npn (uA) | 0 dBm rail, no npn / kit's npn (V) |
|---|---|---|
| tt | 2.674 / 2.660 / 0.003 | 1.5897 / 1.803, not settled |
| ss_cold | 2.263 / 2.245 / 0.002 | 1.6077 / 1.4895 |
| ff_hot | 2.173 / 2.352 / 0.085 | 1.3142 / 1.637, not settled |

With the npn for its DC current only, the cell follows the cell without it within 0.02 uA at tt and ss_cold and gains 0.18 uA at ff_hot. The kit's npn, with its capacitances, detunes the network for the drawn cell, and its pin takes -18.6, -19.4 and -17.5 dBm against -12.5, -13.3 and -12.0 dBm with the copy. doc/attempts/sensitivity-5.md gives the margins.

At 0 dBm the view without the npn settles at tt and ss_cold, and at ff_hot 86 mV below the 1.40 V floor with vreg at 1.157 V (pin -2.84, -2.84 and -2.93 dBm). With the kit's npn the rail stays above the floor at every corner, because at 0 dBm the second diodes' collector currents now help, but the bench accepts it as settled at ss_cold only. At tt it was still rising by 0.15 mV/us near the limiter's onset after six attempts and at ff_hot by 0.06 mV/us (pin -5.94, -8.65 and -4.35 dBm). The strong field with the copy cannot be run under signoff.

Powered down and unloaded (`signoff sim signoff/junco_wake.toml clamp --corner CORNER -j 1`, kit's npn, 2026-12-24), the rail now climbs into the limiter's range, and the bench gives no level at any corner.

| Corner | Held current at 1.35 / 1.65 / 1.95 V (uA) | Bench result |
|---|---|---|
| tt | 6.16 / 3.41 / 0.20 | no value: judged at 1.969 V with 0.15 uA left, and the line through the levels meets zero at 2.03 V, outside them |
| ss_cold | 2.47 / 1.57 / 0.66 | no value: not settled, last level 2.192 V with 0.010 uA left |
| ff_hot | 6.33 / 1.85 / not run | no value: not settled, last level 1.771 V with -0.052 uA left |

The held runs last a few microseconds, and the limiter's clamp gate moves at the OTA's floor current into its 3 pF Miller capacitor, about 17 mV/us, so these runs may not show the level that the limiter holds once its loop settles (note 'Limiter: the clamp bench read the clamp's own collapse'). The row limiter has no value at any corner on this state, and which level the rail settles to is open.
