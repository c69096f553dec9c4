# Multiplier layout and its extraction

layout/multiplier.tcl draws the cell with the kit's Magic generators (sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__cap_mim_m3_1 and the deep n-well ring). One stage is a subcell, repeated twelve times in a row with the same orientation, and the stages abut. Each diode sits in its own p-well over its own deep n-well, with the n-well ring tied to the vrect bus on metal2. The coupling capacitors sit above the diodes with their bottom plates joined by the rf bar, the holding capacitors below them with theirs joined by the vss bar, and one substrate tap ties vss. The pump node runs on metal4 from the two diodes to the coupling capacitor, and the hold node on metal4 down to the holding capacitor and on a metal3 link into the next stage.

| Figure | Value |
|---|---|
| size | 411 x 69 um (area 28390 um2 as signoff reports it) |
| stage pitch | 33.5 um, set by the 30 um holding capacitor |
| p-well of one diode | 3.16 x 6.81 um, 21.5 um2 and 19.9 um of edge |
| deep n-well of one diode | 5.22 x 8.87 um, its n-well ring 0.4 um beyond |

## Failures on the way

- **Diodes off their bars.** `getcell` puts a cell's lower left corner on the box, not its origin, so the first stage had both diodes 2.2 um up and to the right of the metal2 bars and stacks that were meant to land on them. Magic found no DRC error, and LVS showed 74 nets against 26. The script now reads the diode cell's corner and places it by its origin.
- **Two copies of every diode.** A second run loaded the stage cell that the first had saved and added its diodes again. The script now empties its output folder before it draws.
- **Holding capacitor too large to draw.** The kit's cap_mim_m3_1 generator stops at 30 um a side, and the schematic had 32 um. The holding capacitors are 30 um (1.8 pF, against 2.05 pF), which the held-rail runs of doc/multiplier.md show to matter by a few hundredths of a microampere.
- **Deep n-well too close.** A deep n-well 1.2 um beyond the device broke the rule that the n-well ring overlaps the deep n-well by 1.03 um inside. 1.4 um is the least that passes DRC.

## What the extraction does not see

Magic's tech file has no p-well inside a deep n-well, so the extracted netlist holds no p-well to deep n-well junction at all, while the schematic carried 10.8 to 14.9 fF of it on every pump and hold node. layout/multiplier_wells.tcl adds each well's junction to Magic's netlist from the kit's pw2dn law at the node's mean bias, with the drawn well's area and perimeter (`make layout`, build/layout/multiplier/multiplier_wells.spice). Both configurations simulate that netlist. The values are the typical ones at every corner, because signoff reads plain values only, so the kit's corner spread of this junction (sw_pw_dnw_cj, about 30 %) is not in the extracted runs.

## The extracted pin

With the wiring in, the pin is more capacitive than the schematic's estimates. At tt, 1.40 V and 4 uA it is 21.6 - j235.8 Ohm extracted, against 37.8 - j311 Ohm for the schematic (`make lnet`, tt, 2026-12-24). Each pump node carries about 13 fF more than its well estimate (3.5 fF to vss, 4.2 fF to vrect and 5 fF to the neighbouring hold nodes, from metal4 routes, bars and the diodes' own metal). The network designed for the schematic pin then gives only 0.22 uA into the held rail at tt instead of 3.23 uA, so bench/lnet.inc is now designed from the extracted multiplier.

The held-rail row of the multiplier's own configuration reads 2.596, 2.130 and 2.195 uA at tt, ss_cold and ff_hot (`signoff run signoff/multiplier.toml`, extracted, 2026-12-24), against 3.12, 2.24 and 2.40 uA for the schematic with the network designed for it. The row asks for 2.5 uA, the 2 uA load and 0.5 uA of the macro's own current.

Magic also counts metal4 over metal3 inside each capacitor (36 fF from the pump node to rf, 85 fF from the hold node to vss). Both lie across a capacitor of 0.8 or 1.8 pF and change the pin by little.

## The drawn cell on a strong carrier

The extracted multiplier with the network designed for it saturates near 1.65 V at tt. Into a held rail at 0 dBm it gives 5.72 uA at 1.40 V, 3.32 uA at 1.50 V and 0.93 uA at 1.60 V, and at 1.90 V it takes 6.0 uA back from the rail. At +5 dBm it takes 13.8 uA back at 1.60 V. At ss_cold and 0 dBm it gives 1.33 uA at 1.60 V. These are 2 us runs of the multiplier alone behind the held network, from a deck that is not kept, on 2026-12-24, and their mean currents still drift by 0.1 to 0.25 uA over 100 cycles. With the body on the cathode, a reversed diode's drain junction is forward-biased by the whole reverse voltage, which grows with the carrier, so a stronger field loses more charge back down the chain. The same cell holds 1.5 V into 150 kOhm at no power (row efficiency).

The limiter's own bench starts the rail from a feed of 2.02 V behind 41 kOhm, which matched the first cut's multiplier at 0 dBm. With the drawn cell the rail falls from that level through the judged window (9 to 16 mV/us in the CI run), so the limiter row reads a rail that is still settling and the limiter is not needed at 0 dBm at tt. This stands on the pending list.
