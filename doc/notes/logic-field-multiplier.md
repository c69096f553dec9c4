# Logic: the field sequences on the multiplier with the kit's npn

## What failed

On the merged design (the multiplier with the kit's npn and the hold-node tie of its deep n-wells, the quiescent cut and the POR's power-good release) the logic bench failed 20 checks on each view, 40 in all, with no unknown output (`signoff sim signoff/junco_wake.toml logic --corner tt -j 1` on commit d6fbbcd, 2026-12-24). The same failures came on the RTL and on the gate netlist.

| Sequence | Failed checks on each view |
|---|---|
| wake in the field | the reference never started, rst_n not released in time, vreg 0 V outside the window, rst_n low at the end |
| 1 us power-down | vreg_hi low within 1 us, rst_n not released in time, vreg outside the window, rst_n low at the end, boost came on after the pulse |
| long power-down | rst_n not released in time, vreg outside the window, rst_n low at the end |
| falling vreg | rst_n not asserted once, never released, boost rose 0 times, vreg outside the window, rst_n low at the end |
| power-up with pd low | rst_n never released, vreg outside the window, rst_n low at the end |

Every one follows from a rail that the carrier at -10 dBm never brings to the reference's start (1.216 V), so none of them is a fault of wake_ctrl. Before the hold-node tie the same bench failed 38 checks, with the reference starting after 1.2 to 1.3 ms and vreg left at 0.71 V.

## Cause

blocks::characterise fitted the model's multiplier on the netlist that signoff simulates, whose diodes carry the kit's npn with its junction capacitances. The DC sweep is the same as with the npn copy, but each pump node carries 86.1 fF against 55.5 fF on the view that bench/lnet.inc was designed on, and the network is detuned. The model then brings about nothing into the rail at -10 dBm, as the transistors do on those views (held rail 0.003 uA at tt, note 'Multiplier: the diodes' vertical npn'). That shortfall belongs to the sensitivity rows.

Two more faults showed once the rail was alive, 3 failed checks on each view.

- The falling vreg ended at 0.6 V, but vreg_hi's falling level is now 0.590 V at tt (model's POR run), since its stack went from 4/2 to 6/2. vreg_hi stayed high, boost did not come on, and the LDO brought vreg back alone.
- The bench ran the model at the default trim code 8 (vreg 1.2236 V) instead of a trimmed one. With rst high the held climb passes the settled level until the power-good comparator releases, and vreg peaked at 1.2627 V after the long power-down, against the window's 1.26 V. The wake bench, which trims (code 6 at tt), reads 1.255 V on transistors.

## Fix

- The logic bench fits the model's multiplier on build/layout/multiplier/multiplier_dc.spice, with the npn copy (blocks::multiplier_view). Every other block is characterised on the views of signoff as before. A higher carrier power on the kit's npn views was not taken, because no power is known at which their rail settles, and the sequences would then run on the limiter's clamp.
- The falling vreg now ends at 0.5 V, below vreg_hi's falling level. The checks at the bottom are unchanged.
- The bench searches its own trim code with bench/trim.tcl before characterising, and wake_ctrl joins its cells, because the trim deck runs the whole top level.

## Results

`signoff sim signoff/junco_wake.toml logic --corner tt -j 1` on commit 402880a (2026-12-24) gives 0 failed checks and 0 unknown outputs on both views, with trim code 6. vreg peaks at 1.234 V after the long power-down in a probe of the same parameter file. With the patch of the fault boost_past_vreg_hi applied to a copy of the tree, the same command gives 8,901 failed checks on each view, two rows of the truth table among them. doc/logic.md has the times.
