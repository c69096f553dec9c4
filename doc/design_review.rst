Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below was recomputed from the plan's numbers and the kit's model files, and a second reading of the plan added the last four cases. The table keeps the failing case, its severity, the fix taken into the design, and the test or run that covers it. Where a covering row is not met or not run yet, it stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - LDO wake-up is slew-limited. In weak inversion the slew rate follows the bandwidth, and with the unity-gain frequency below gm(pass)/creg at 0.4 uA vreg climbs at about 32 mV/us, so 1.03 V takes 32 us or more at tt, 1.5 V, against 20 us.
     - serious
     - While ``boost`` is high a pull-down of about 1 uA turns the pass gate on and the pass device charges creg with at least 15 uA at ss_cold. The wake budget was redone from I/C.
     - Row ``wake`` at every corner, ``vreg_peak_v`` printed by the wake bench, row ``ldo_stability`` at 0.2 uA.
   * - The limiter cannot be accurate and stable with the rail as its dominant pole. With 1 mA in the clamp and 300 pF on the rail, 45 degrees needs an OTA gain of 4 to 5, while the 1.70 to 1.90 V window needs about 50. The divider tap adds a pole near 1e6 rad/s.
     - serious
     - A Miller capacitor from the clamp gate to vrect makes the OTA output dominant, with gm(clamp)/cstore second. The OTA bias follows a replica of the clamp current above a 60 nA floor, and a capacitor across the divider's top leg cancels the tap's pole.
     - Rows ``limiter_stability`` (10 uA to 1 mA) and ``limiter`` at every corner. Recorded run of a step from no carrier to 0 dBm.
   * - RF runs are judged before the LDO has settled. Its closed-loop time constant is 4 to 6 us against a 4 us run, a creg precharged to 1.200 V carries the trimmed offset into the window, and its settling current sets the sign of ``rail_rise_mv``. At reltol 1e-3 a 1.4 V node carries 1.4 mV of error.
     - serious
     - Every RF run starts from the state of the same netlist settled at the corner with the rail held at 1.40 V and the bench's trim code, and runs at reltol 1e-4. The rail stays held for the first 1.5 us of carrier while the coupling capacitors take their charge, and the judged window starts 2.4 us after its release.
     - The imbalance cases of the rail trend test (a 500 pF rail with a known 0.2 uA surplus and deficit), rows ``function_typical``, ``function`` and ``sensitivity_*``.
   * - The reference's mismatch budget is 3 to 8 times too small. A 20 um2 lvt pair gives 3.4 mV of threshold mismatch, 10 % of current in weak inversion and about 6 % on vref, against about 1 %. The trim residual was also 0.67 %, not 0.6 %.
     - serious
     - The trim range was narrowed to 7.5 % each way in 1 % steps. The reference core, its mirrors and the LDO pair are to be sized from the kit's threshold coefficients so that sigma of vreg from mismatch stays at or below 1.1 %.
     - Rows ``mismatch_vreg`` and ``mismatch_reset``. The first-cut reference is smaller than that sizing, which is written down in its note.
   * - Each multiplier diode's drain junction is forward-biased when the diode is reversed, by the stage step plus the turn-on voltage. The n+, p-well and deep n-well npn then draws from vrect, and neither BSIM4 nor capacitance-only extraction shows it.
     - serious
     - The diode fit sweeps the reverse branch to the stage step plus the turn-on voltage at 1.95 V and the model's leakage includes it. N keeps that forward bias near 0.5 V or less at the operating points.
     - Row ``efficiency`` at every corner, the stage-count table at N and N plus or minus 1, row ``model_agreement``.
   * - The storage capacitor only covers a 13 us reader gap or a wake in the field from a 1.60 V rail. Each takes about 60 pC, which leaves vrect at 1.20 V from 300 pF.
     - minor
     - cstore raised to about 500 pF, so vrect stays near 1.28 V after either event, and the LDO's dropout at 2 uA is kept under 0.1 V.
     - Recorded runs of a 13 us gap and a wake in the field at -10 dBm (not run yet).
   * - CI time on a 2-core machine. 120 to 200 core-minutes give 60 to 100 minutes on 2 cores, near the 120-minute limit.
     - minor
     - At most 150 core-minutes, no single run over 10 minutes.
     - CI prints its core-minutes.
   * - The limiter can clamp the rail below the reference's start-up voltage. With cstore empty the reference has not started, the Miller capacitor lifts the clamp gate with the rail, and a clamp sized for 1 mA holds the rail near 0.65 V where the reference cannot start at ss_cold.
     - serious
     - The clamp gate is held low until ``ref_ok`` reports a running reference core.
     - Start-up bench, case 3, which charges an empty cstore from 5 uA. Every case starts from zero, and the rail of case 3 reaches the limiter's onset at every corner.
   * - Reset can release while vref is still rising, because the POR trips at 1.72 times vref and cannot see a low vref. When boost ends the LDO aims at twice a low vref and the load pulls vreg down with rst_n high.
     - serious
     - ``rst`` is also asserted while ``ref_ok`` is low, and ``ref_ok`` is decided from the core current, not from vref. ``ref_ok`` follows the core by about 28 us, so vref has settled when it rises. The POR comparator's mirror load is lvt, so it still decides at a 1 V rail.
     - Start-up bench: ``released`` is 0 if rst_n is ever high while vreg is below 0.93 V, on rail ramps up and down. The ramps up pass at every corner. The ramps down still fail at tt and ff_hot, where reset comes about 1 us late, and stand on the pending list.
   * - The limiter row can pass with the limiter disconnected. A 4 us run from 1.40 V at 0 dBm reaches only about 1.82 V with no clamp at all.
     - serious
     - The clamp run starts from the netlist settled with the rail held at 1.95 V and then releases it at 0 dBm, so an inadequate limiter lets the rail rise.
     - Row ``limiter`` (clamp bench).
   * - A short power-down pulse makes boost drive a charged vreg towards the rail. After 1 us of pd, vreg is still near 1.16 V, but por_ok stays low while the POR settles, so boost stays on and vreg passes 1.26 V.
     - serious
     - ``boost`` is also ended by ``vreg_hi``, an always-on detector of vreg above about 1.0 V that is valid as soon as pd falls.
     - Wake bench, case with creg precharged to 1.2 V and a 1 us pd pulse, ``vreg_peak_v`` held to 1.26 V.

The reviewers found the power-down budget at ff_hot, the quiescent budget, the matching loss of about 1.25 dB and the resistor areas closed.

Review of the first cut
=======================

The first cut, the whole circuit working at tt, was reviewed by reading its netlists, benches and CI logs and by short runs of single benches. The table keeps each failing case with the fix and the test or run that now covers it. Figures marked extracted come from the multiplier and limiter as drawn, with the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The multiplier's pin missed about 0.36 pF. The coupling capacitors' bottom plates were 5 fF each against about 18 fF, and the p-well to deep n-well capacitance of the pump-side wells was left out. The pin's Q went from 13 to 20 and the landed cell gave 2.82 uA at -10 dBm at tt against a draw of 2.97 uA.
     - serious
     - Every capacitance of the layout stands in the schematic as a plain capacitor with its arithmetic, the cell was chosen again (N = 12, W/L 9/0.35 um, 20 and 30 um capacitors) and the L-network was designed again. Once drawn, the macro simulates the extracted multiplier, with the well junctions that Magic cannot see added from the drawn wells. The extracted pin is more capacitive still (21.6 - j235.8 Ohm at 4 uA against 37.8 - j311 Ohm), so the network is designed from the extraction.
     - Tests ``bottom_plate_known``, ``well_capacitance_known`` and ``wells_at_each_node_bias``; row ``held_rail`` of the multiplier's own configuration; rows ``sensitivity_*`` and ``function``.
   * - The rf bench judged a window that was still settling. The rail mean at tt fell from 1.3990 V at 1.6 us to 1.3951 V at 4 us and recovered to 1.4048 V by 12 us, and the passing +0.026 mV was 0.24 uA on 500 pF, near what reltol 1e-4 resolves.
     - serious
     - The multiplier starts on the even split of the rail and the rail is held for 2.5 us of carrier. The held current over two windows of 100 cycles gives ``rail_balance_early_ua`` and ``rail_balance_ua``, and ``alive`` needs them within 20 nA. The 4 us budget is kept.
     - Tests ``rail_held_*``, ``rail_imbalance_*``, ``carrier_windows_*`` and ``settled_*``; rows ``sensitivity_rail``, ``function_typical`` and ``function``.
   * - The clamp bench measured the clamp's own collapse. Its 1.95 V hold sat at 1.83 to 1.87 V because the clamp drew about 11 mA through 10 Ohm, and the window read 1.37 to 1.39 V.
     - serious
     - The clamp bench finds the rail's own level at 0 dBm from the held current at 1.40 and 1.65 V, starts the judged run there and shows that the rail has settled (held current within 20 nA over two windows, level within 5 mV). With the drawn multiplier the rail settles below the limiter's onset, so the clamp is idle at 0 dBm and the row is met by the multiplier alone. The clamp is guarded by a new row of the limiter's own configuration, ``clamp_sink`` (1 mA below 1.95 V).
     - Row ``limiter`` at every corner (1.629, 1.645 and 1.362 V at tt, ss_cold and ff_hot, settled, extracted); row ``clamp_sink`` of the limiter's configuration (1.823 V worst, ff_hot, extracted) with the planted fault ``clamp_drain_open``, and its row ``onset`` with ``tap_on_wrong_joint``; tests ``balance_level_*``, ``balance_pair_*`` and ``level_offset_sign``. Neither fault can fail the macro's row ``limiter`` at 0 dBm, where both stand as listed misses (note 'Limiter: the clamp bench read the clamp's own collapse').
   * - The clamp was held off until ``ref_ok``. A field step at 0 dBm from an empty cstore peaked at 1.83 V (tt) and 1.89 V (ss_cold) on a stand-in, with ``ref_ok`` at 51 and 58 us.
     - minor
     - The hold is also released by a device on the divider's midpoint once the rail passes about 1.23 V (tt), 1.28 V (ss_cold) or 1.15 V (ff_hot). Its pull-up is stronger, so the hold still wins on a 0.6 V rail while ``ref_ok`` is undecided. This changed the plan, and the review of the changed plan below covers it.
     - Recorded field step at 0 dBm on transistors (``make limiter-step``, note 'Limiter: field step at 0 dBm'); rows ``limiter_overshoot`` and ``reference_startup`` (case 3).
   * - The mismatch spread was read from the wrong figure. The 1.67 % was the sigma of the absolute error, while the sigma of vreg over the 30 samples was 31 mV (2.58 %).
     - serious
     - The mc bench prints vreg for each sample, and the row ``mismatch_sigma`` takes the sigma over the samples. The reference mirrors (four 0.42/20 um in series), the core pair and the LDO pair were sized from the kit's threshold coefficients.
     - Rows ``mismatch_vreg`` (2.54 % worst), ``mismatch_reset`` and ``mismatch_sigma`` (8.85 mV), ss_cold, 30 samples, schematic.
   * - The class-C model's reverse branch had the wrong sign, which put it 1.8 to 3.5 dB low against held-rail transistors and moved the stage-count pick from 12 to 10.
     - serious
     - The reverse current's power adds to the input power, and the solver prints both parts.
     - Test ``solver_reverse_power_adds``; the stage-count table regenerated (doc/stages.md).
   * - Efficiency is out of reach with the body tied to the cathode, at best 7.3 % at tt and 5.2 % at ff_hot, and that size loses the -10 dBm point.
     - serious
     - Three attempt records (doc/attempts/efficiency-1.md to -3.md). The eff search walks up from low power because the output current peaks and falls.
     - Row ``efficiency``, pending. The chosen cell holds 1.5 V into 150 kOhm at no corner, so the row has no value.
   * - The lock's ``limiter_stability`` row had no reason for a deck that never uses the corner supply.
     - minor
     - The lock now gives the reason, and the 'tool:' row was dropped.
     - Row ``limiter_stability`` (67.9 deg worst, ff_hot, extracted).
   * - With the pin complete, no cell tried reached -10 dBm at ss_cold and ff_hot. The best missed by 1.03 and 1.52 dB, and the macro's own current at 1.40 V was 0.97, 0.93 and 1.13 uA.
     - serious
     - The LDO and POR dividers are 30 and 36 MOhm, the LDO driver runs at 19 nA, and the macro's own current at 1.40 V is 0.48, 0.44 and 0.62 uA. The cell was chosen for the outer corners. ss_cold and ff_hot still fall short.
     - ``make sensitivity`` (doc/sensitivity.md); attempts doc/attempts/sensitivity-1.md to -3.md; rows ``sensitivity_rail`` and ``function``, pending; figure ``iq_1v4_ua``.
   * - The LDO and POR schematics were typed out by a writer from device tables, and the stage-count scripts sat with the benches.
     - minor
     - ldo.sch and por.sch are the source with the reason beside each device, the writer is removed, the multiplier's generator sits beside its schematic, and the diode fit, solver driver and table are under model/.
     - ``make netlists``, ``make stages``.
   * - Reset came about 1 us late on the 75 mV/us ramp down at tt and ff_hot. The LDO drops out as the rail falls, the shared vref sagged 13 %, and the static assert level was 0.92 V.
     - serious
     - The POR makes its own vref from ib_por, asserts near 1.0 V, runs its second stage faster, and holds rst_n in a latch powered from vreg. This changed the plan, and the review below covers it.
     - Row ``reference_startup`` at every corner; the crossed case ff_hot at 1.40 V (doc/crossings.md).
   * - With the 30 MOhm divider, the LDO's light-load margin fell to 28 to 34 degrees.
     - serious
     - 1 pF across the top leg and a 1.8 pF Miller capacitor.
     - Row ``ldo_stability`` (56.0 deg worst, ff_hot).
   * - The reference did not start on a slow rail at ff_hot. The detector node coupled to the rail, start-up never asserted, and the rail rose to 2.48 V.
     - serious
     - 50 fF from the detector node to ground.
     - Row ``reference_startup``, case 3.

Review of the changed plan
==========================

The changes to the plan's limiter hold, LDO divider and trim, POR and reference mirrors were reviewed by a reviewer who had only the specification and the changed plan, and who worked cases by hand from the kit's parameters with a few single-device runs. The changed plan it read left out two parts that were already in the design (``vreg_hi``, and ``ref_ok`` in the reset equation), so findings 2 and 6 are answered by those.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The stacked reference mirrors need about 1.15 V of rail at ss_cold at 20 nA. On a slow field loss with the pass device fully on, the rail is only about 10 mV above vreg, so at vreg = 1.0 V the reference starves, the POR's own vref falls 50 to 80 mV and its assert level drops to 0.87 to 0.92 V, below 0.93 V.
     - serious
     - No change. A run of that case asserts reset earlier, not later. With the field lost at 100 us and cstore carrying the macro and its 2 uA load, rst_n falls with vreg at 1.130, 1.094 and 1.044 V at ss_cold, tt and ff_hot, 45, 37 and 25 us before vreg passes 0.93 V (schematic, 2026-12-24), because ``ref_ok`` and the POR's comparator lose their bias together.
     - Case 4 of the startup bench, which loses the field at 100 us, under row ``reference_startup`` at every corner, with ``field_reset_vreg_v`` printed.
   * - A short power-down lets the boost drive a charged vreg to the rail, because por_ok is low while the POR settles.
     - serious
     - Already in the design. ``boost`` also ends on ``vreg_hi``, which runs in power-down too, so a charged creg ends the boost at once. The plan's equation for boost was not updated with it.
     - Wake bench, 1 us pd pulse with creg charged, row ``wake_peak`` (1.215 V worst, ss_cold). Pulses of 5 and 20 us are not run. They leave vreg between 1.0 and 1.2 V, where ``vreg_hi`` ends the boost in the same way.
   * - 1 pF across the LDO divider's top leg cannot cancel the pole of 30 MOhm of poly, which carries 4.3 to 5 pF of its own capacitance. The tap lags vreg by 9 to 18 degrees near the loop's unity-gain frequency.
     - serious
     - No change. The divider is drawn as 14 kit resistors, and the kit's model puts each one's poly capacitance at its ends, so the loop bench carries that lag. The margin at 0.2 uA stays above 45 degrees.
     - Row ``ldo_stability``: 62.0, 65.8 and 56.0 degrees at tt, ss_cold and ff_hot, and 54.7 to 67.7 degrees at the crossed corners.
   * - Trim switches near the tap end of the top leg lose their drive (46 kOhm to 1.3 MOhm at ss_cold) and move with the rail.
     - minor
     - Already as suggested. The four segments sit at the vreg end of the top leg, where the switches see about 1.0 to 1.2 V at their sources.
     - Trim steps of 0.99 to 1.04 % (note 'LDO trim steps'); rows ``mismatch_vreg`` and ``mismatch_sigma``.
   * - The hold's release level depends on how fast the rail rises, because the midpoint sits inside a top leg whose capacitors are not in the resistor ratio. At ss_cold the release moves from 1.29 V at DC to 1.16 V on a 100 us ramp, and the onset is transiently lowered by about 0.25 V.
     - minor
     - No change. The rail stays above the reference's start-up voltage in every case worked, and a lower onset during a slow rise only clamps earlier.
     - Startup bench case 3 (empty cstore from 5 uA), row ``limiter_overshoot``, the recorded field step at 0 dBm.
   * - The plan's reset equation has no ``ref_ok``, and it does not say whether ib_por and the POR's vref stay on in power-down.
     - minor
     - Already in the design: ``rst = pd | !por_ok | !ref_ok`` (rtl/wake_ctrl.sv). The reference stays on in power-down, so ib_por and the POR's own vref do too.
     - Row ``wake`` (6.6 us worst), row ``powerdown`` (0.30 uA worst).
   * - The plan's quiescent budget still totals 1150 nA, while its changed rows add to about 520 nA.
     - minor
     - The measured current replaces the budget.
     - Row ``quiescent`` (0.49 uA at tt) and figure ``iq_1v4_ua``.

The reviewer found these closed: the hold's DC release and its current before ``ref_ok``, the hold against the start-up charge, the 13 us reader gap, the POR divider's speed-up capacitors on a 75 mV/us fall, the trim step, the power-down budget, the long power-down and the model bins of the long devices.

Findings on the drawn blocks
============================

Cases found once the macro's rows ran on the extracted multiplier and limiter, by the model, the logic bench and the recorded runs.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The rail sags in a strong field. At 0 dBm, powered down and unloaded, it settles at 1.362 V at ff_hot, below the 1.40 V floor of the regulation range, because the pin absorbs only about -2.2 dBm and the reversed diodes' drain junctions take most of it at 70 C.
     - serious
     - None yet (note 'Multiplier: the rail sags in a strong field'). The item stands on the pending list as ``strong_field_rail``.
     - Figure ``clamp.rail_v`` of the clamp bench at every corner (1.631, 1.651 and 1.362 V at tt, ss_cold and ff_hot, extracted, with each run settled at its own level).
   * - rst_n is released twice after a short power-down. After 1 us of power-down with creg charged, rst_n was released at 1.57 us, asserted again at 6.3 us and released for good at 22.5 us (tt), beyond the specification's 20 us, because the LDO's amplifier restarted from the rail with boost held off by vreg_hi. The wake bench read only the last release of the long case.
     - serious
     - In power-down the first-stage output is held on the boost replica at 5 nA and the driver is cut. While rst is high the amplifier's tail rises from 20 to 120 nA and 1 uA is drawn from vreg, for phase margin at light load. rst now goes to the LDO, which changed the plan.
     - Rows ``wake`` (the later of the long and the 1 us case) and ``wake_reset_once`` at every corner; the logic bench's short power-down sequence; note 'Reset after a short power-down'.
   * - The model could not follow a bench that drives vreg, and its boost drew its full current from a rail that vreg had reached. The falling-vreg and power-up sequences of the logic bench failed on the model alone.
     - minor
     - The POR tap follows vreg's own change, and a boost into a vreg at the rail takes only what the load and creg take.
     - Logic bench, falling-vreg and power-up sequences.
   * - Neither the model nor the extracted cell reaches 1.5 V into 150 kOhm on the drive they share, a sine at the pin with the rail held at 1.5 V. The extracted cell peaks at 4.83 uA (tt), 4.57 uA (ss_cold) and 2.28 uA (ff_hot).
     - serious
     - None. The reversed drain junctions conduct first (doc/model.md). The model is compared with transistors by the project rows ``model_held``, ``model_wake``, ``model_release`` and ``model_assert``.
     - Row ``model_agreement`` (no value); those four rows at every corner.
   * - At -10 dBm the band edges, 866 and 953 MHz, are not alive at any corner through the network held at 915 MHz, whose loaded Q is about 11.
     - serious
     - None. A network designed at a regional band's centre would serve that band.
     - ``make band-edges`` (doc/recorded_runs.md); note 'Multiplier: band edges at -10 dBm'.
   * - A 13 us carrier gap at ff_hot (-9 dBm) takes vreg to 1.1255 V (1.124 V on the LDO as it now stands), below the window, because the LDO has no headroom at a 1.34 V rail. This reopens the 13 us reader gap that the review of the changed plan found closed, at ff_hot.
     - serious
     - None yet.
     - ``make carrier-gap`` at ff_hot; note 'LDO: vreg leaves the window in a carrier gap at ff_hot'.
   * - A wake in the field at the sensitivity point charges creg from cstore and dips the rail by 83 mV into the LDO's dropout, and reset is released with vreg at 1.10 V. On the LDO as it now stands the dip is 88 mV and vreg is 1.131 V, still rising, 7 us after pd falls.
     - serious
     - None yet.
     - ``make field-wake``; note 'LDO: wake on the carrier at the sensitivity point'.
   * - The clamp bench started every carrier run from the macro settled at 1.40 V. The reference and the limiter then drew charge from the higher held rail for tens of microseconds, so the judged level read 6.6 mV low at tt and 10 mV low at ss_cold with the rail still rising.
     - minor
     - Each run settles the macro at its own level, with held levels of 1.35 and 1.65 V.
     - Row ``limiter`` at every corner (1.631, 1.651 and 1.362 V, each settled at the first attempt); note 'Limiter: the clamp bench read the clamp's own collapse', section "Settling at each level".
   * - The model carried vreg from the end of boost on the normal tail's slow approach, so its POR never crossed at ff_hot in time (9.10 us against 2.50 us on transistors).
     - serious
     - While rst is high vreg approaches the held level that the LDO run with rst held gives, and after rst falls the settled level.
     - Rows ``model_wake`` and ``model_release`` at every corner; note 'Model: wake and release against the held LDO'.
   * - After the wake's release vreg sagged from 1.143 V to 1.096 V and stayed below 1.14 V for 29 us at tt, because the 1 pF across the divider's top leg over-compensated it and held fb high after boost.
     - serious
     - XCF is 19 x 19 um (0.74 pF), near the compensated value.
     - Wake bench at every corner (single runs in note 'LDO: vreg sags after the wake's release'); no row reads vreg after the release, which stands on the pending list as ``wake_release_below_window``.

Review of the held LDO
======================

The LDO's change (first-stage output held on the boost replica at 5 nA in power-down with the driver cut, a tail raised from 20 to 120 nA and a 1 uA bleed on vreg while rst is high, and rst into the LDO) was reviewed by analysis of the specification and the changed plan alone, with a Miller capacitor of about 2.5 pF assumed. Nothing was simulated in that review. The last column names the run that has since been made, or says that none has.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Suggested fix
     - Covered by
   * - A power-down of a few microseconds lets vreg sag to about 1.0 V, and boost then starts into a charged creg and may carry vreg past 1.26 V before the POR decides.
     - serious
     - Boost only after the POR's first decision, or gate it with a fast vreg-low detect.
     - Scratch copies of the wake bench's pulse case with power-downs of 3 to 20 us at every corner, not kept: each released once, vreg at most 1.212 V (note 'Reset after a short power-down'). 1 ms and longer not run.
   * - The 5 nA hold fixes the first-stage output, not the charge on the Miller capacitor, so after a power-down longer than about 30 us the capacitor holds about 1 V of wrong charge.
     - serious
     - Hold the capacitor's vreg-side plate near 1.2 V during power-down and boost.
     - Row ``wake`` (long power-down from a settled state) at every corner, 4.1 us worst. Scratch copies of the wake bench with power-downs of 20 us and 100 us on the LDO as it now stands (tt and ff_hot, 2026-12-24): released once, 2.78 and 2.33 us, and 3.52 and 2.60 us after pd falls, vreg at most 1.198 V. 1 ms and longer not run.
   * - Boost's pull-down and the fully biased driver may fight at the pass gate.
     - serious
     - Cut the driver during boost, or state a ratio of at least three.
     - Rows ``wake`` and ``wake_peak`` at every corner. The gate, pass and driver currents during boost are not printed.
   * - At the release, boost, the raised tail and the bleed switch off together, so vreg may droop into a second reset or overshoot by about 90 mV.
     - serious
     - Keep the fast tail for 10 to 20 us after release and ramp the bleed down.
     - Row ``wake_reset_once`` (0 at every corner) and row ``wake_peak`` (1.215 V worst). The 30 mismatch samples are not run through a wake. The droop is seen after the release (``make wake-waveform``, tt): vreg falls from 1.143 V at 7 us to 1.096 V at 17 us and is below 1.14 V for 29 us after the release, pending ``wake_release_below_window``. A scratch run that kept the raised tail and the bleed on for about 13 us after the release, through a follower and a 5 nA sink on a 130 fF capacitor, made it deeper (1.019 V at tt, 1.082 V at ss_cold), so the droop came from the divider rather than from the switch-over. With XCF at 0.74 pF vreg stays within 1.14 V after the release at tt and ss_cold (note 'LDO: vreg sags after the wake's release'); at ff_hot the POR releases at 1.05 V, pending ``wake_release_below_window``.
   * - The fast mode follows rst, so a dip that leaves rst low recovers at the slow rate, and a start-up ramp may overshoot when the LDO leaves dropout.
     - minor
     - An adaptive tail from the first stage's own imbalance.
     - Startup bench at ss_cold reads vreg 1.362 V in case 3 with the earlier 1 uA bleed and 100 nA tail, and 1.231 V with 0.2 uA and 40 nA (``signoff sim signoff/junco_wake.toml startup --corner ss_cold``, 2026-12-24); the carrier gap at ff_hot (pending ``gap_vreg_ff_hot``).
   * - Phase margin falls while rst is high and may ring at the switch-over.
     - minor
     - A bleed from the reference that tracks the tail, switched after the tail.
     - Scratch runs of ldo_loop with rst tied high: 44.7, 47.9 and 41.9 degrees at tt, ss_cold and ff_hot at 0.2 uA, not kept. The switch-over transient is not run.
   * - The reset state draws 1.1 to 2.1 uA more from vrect, which deepens the rail's dip on a wake in the field. At -10 dBm with pd low from an empty rail, or after vreg collapses in the field, the extra 1.2 uA (tt) holds the rail near 1.0 V and reset is never released.
     - serious
     - The raised tail is 40 nA and the bleed 0.2 uA, which draw 0.29 uA more than the awake state at tt. Phase margin while rst is high at a 0.2 uA load falls to 44.5, 48.2 and 39.8 degrees.
     - Logic bench at tt (0 failed checks on both views, 12 with the earlier draw); note 'LDO reset draw against the field at -10 dBm'. ``make field-wake`` at tt: 94 mV dip with the earlier draw, 88 mV with the smaller one. The transistor run of the power-up stall was not kept and has not been run with the smaller draw.
   * - The 5 nA hold may lose to leakage and mismatch at ff_hot.
     - minor
     - Longer cut switches, or a 20 nA hold.
     - Not run.
   * - Gated by rst without ldo_en, the raised tail would add about 0.1 uA to the power-down current.
     - minor
     - Gate with ldo_en as well.
     - Already gated with en in the LDO. Row ``powerdown`` (0.304 uA worst, ff_hot).
   * - The raised tail's mirror must come back from its cut state within the boost.
     - minor
     - Cut on the drain side.
     - Not run.

The reviewer found these closed: the quiescent row (rst low when it is taken), the trim search and the settled RF and mismatch benches, the POR's hysteresis with the bleed, the boost's charge time, the mismatch run at 1.40 V, the logic decode and start-up from an empty rail.

Review of the complete first design
===================================

The complete first design (the five blocks on transistors, the multiplier and limiter drawn and extracted, the model, the logic and its flow) was reviewed from its clean-clone CI run and from short runs of single benches. The last column names the test or run that covers each case now.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The diodes' vertical npn (anode n+, p-well, deep n-well) is simulated in no view. Its collector current leaves the rail and grows with the field: about 3 % of the drain junction's current at 0.5 V of forward bias and 13 % at 0.7 V.
     - moderate
     - The kit's npn (sky130_fd_pr__npn_05v5_W1p00L1p00, m = 1.305 from the anode strip) on every diode in the schematic, beside the extracted cell and in the diode fit. The deep n-wells moved from vrect to the hold nodes (review of the deep n-well tie below).
     - Rows sensitivity_rail, function, held_rail and strong_field on the views with the kit's npn. The held rail with and without the npn at every corner is in note 'Multiplier: the diodes' vertical npn' and doc/attempts/sensitivity-4.md and -5.md. The kit's npn carries junction capacitances that the views already have, and signoff takes only kit devices into a view, so the capacitance-free copy runs on a hand view outside signoff (pending ``npn_copy_in_views``).
   * - At 0 dBm, powered down and unloaded, the extracted multiplier settles at 1.362 V at ff_hot, below the 1.40 V floor of the regulation range. No row covers the field between -10 and 0 dBm.
     - serious
     - The deep n-well tie returns the npn's collector current forward. A row strong_field in the project's configuration, the macro awake with its 2 uA load at 0 dBm, and a power sweep from -12 to +10 dBm.
     - Row ``strong_field`` at every corner (strong bench), row ``limiter`` (clamp bench) and ``make power-sweep`` (doc/power_sweep.md). Where they miss they stand in ``signoff/pending`` with their figures.
   * - The macro's own current (0.48, 0.44 and 0.62 uA at tt, ss_cold and ff_hot) is the cheapest decibel: the held rail at -10 dBm is short by 0.202 uA at ss_cold and 0.357 uA at ff_hot.
     - serious
     - The reference core stays at 20 nA, ib_ldo and ib_lim are 10 nA, the limiter's OTA runs on ib_lim with an 80 MOhm divider, the LDO on a 10 nA tail, and the logic pfets that leaked at ff_hot are longer (notes 'Reference outputs cut, core kept', 'Limiter on a 10 nA floor' and 'LDO on a 10 nA tail').
     - Row ``quiescent_low`` at every corner, from the iq bench at 1.40 V: 0.307, 0.275 and 0.373 uA at tt, ss_cold and ff_hot (schematic, 2026-12-24), missed and pending. The split per block is in doc/quiescent.md (iq_split bench).
   * - Reset is released with vreg below the window: 1.114 V at tt and 1.027 V at ff_hot on the wake bench's 1.5 V rail, and vreg enters 1.14 V about 16 us after the release at ff_hot.
     - serious
     - A power-good comparator in the POR compares the LDO's feedback tap with vref and holds reset until fb is near vref. Its decision sets the POR's output latch, so once reset is released only the comparator asserts it again (note 'POR: reset released below the window').
     - Row ``reset_in_window`` on the wake bench at every corner (1.183, 1.207 and 1.157 V at tt, ss_cold and ff_hot) and row ``reset_in_window_mismatch`` on the 30 samples at ss_cold (1.194 V), with row ``wake`` met (schematic, 2026-12-24).
   * - The 9 um cell that -10 dBm needs cannot hold 1.5 V into 150 kOhm at any power up to +4 dBm, so efficiency and model_agreement have no value; the 40 um cell loses -10 dBm.
     - information
     - None. The cell stays the one chosen for -10 dBm.
     - Rows ``efficiency`` and ``model_agreement`` stay pending with no value, with the records in doc/attempts/.
   * - Two faults are caught only by the limiter's own configuration (clamp_drain_open, tap_on_wrong_joint) and boost_quarter by no row.
     - information
     - None needed. They stand as listed misses.
     - ``signoff/pending``, rows of the limiter's configuration clamp_sink and onset.

Review of the power-good release
================================

Reset is now released only once the LDO's feedback is near vref: a power-good comparator in the POR compares fb with vref and its decision is latched into por_ok. This change to the POR's sensing was reviewed by analysis of the specification and the changed plan alone. The last column names the run that has since been made, or says that none has.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Suggested fix
     - Covered by
   * - On mismatch the release can fall below 1.14 V. A 1.4:1 pair has an offset of about 1.7 to 2.1 % of fb at 0 C, and the release sits at 0.97 of the settled level, so a three-sigma sample releases outside the window.
     - serious
     - The input pair is 4/8 um on vref and 5/8 um on fb with an lvt mirror of 8/12 um. On a single POR deck at ss_cold over 30 seeds the trip sits 7.4 mV below vref with a sigma of 1.70 mV (10.2 and 2.18 mV before).
     - Row ``reset_in_window_mismatch``: lowest vreg after the release 1.194 V over the 30 samples at ss_cold (mc bench, schematic, 2026-12-24). Note 'POR: power-good release on mismatch'.
   * - The wake at ff_hot passes 20 us once it is budgeted to the release level: the LDO's time constant of 5 to 6 us and the comparator's slew of 3 to 7 us at its current.
     - serious
     - A raised tail of 35 nA while rst is high brings the comparator's decision to about 2.1 us.
     - Row ``wake``: 14.66, 16.81 and 12.94 us at tt, ss_cold and ff_hot on the wake bench (schematic, 2026-12-24), against 20 us.
   * - The POR's bias cut may not hold against the LDO's overshoot at ff_hot, a short pd pulse may end boost before the comparator has decided, and a power-up with vref still settling may release early.
     - moderate
     - Boost ends on por_ok, pd and vreg_hi (wake_ctrl). The start-up bench runs the power-ups from zero with the reference starting.
     - Row ``wake_reset_once`` and the wake bench's 1 us pulse case. The start-up bench now prints the lowest vreg after the release on the power-ups: at ff_hot case 2 releases with vreg at 1.134 V while vref is still settling (pending ``power_up_release_ff_hot``). The bias cut against the LDO's overshoot at ff_hot was not run on its own.
   * - The latch's definition, the comparator's input device and the raised-tail state are not covered by the LDO's loop bench.
     - minor
     - The latch is the POR's rst_n pair, powered from vreg and set from the rail's domain. The comparator's pair was sized for mismatch instead of moved to lvt devices. ldo_loop now also runs with rst high.
     - ldo_loop prints the margins with rst high apart from the row's: -29.7, -11.6 and -40.1 degrees at a 0.2 uA load at tt, ss_cold and ff_hot, 65 degrees or more at 2 uA (pending ``ldo_held_margin``).

The reviewer found these closed: the offset arithmetic of the nominal design, the corner release without mismatch (1.146 V at ff_hot), the capacitance on fb, the comparator's currents, a long power-down, the loss of the field and the order of the comparator's decisions.

Review of the deep n-well tie
=============================

The multiplier's deep n-wells were moved from vrect to the stage's hold nodes, so that the vertical npn's collector current no longer leaves the rail. This change was reviewed from the schematic and the figures of the fourth sensitivity attempt. The last column names the run that has since been made, or says that none has.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Suggested fix
     - Covered by
   * - -10 dBm fails at every corner. With both wells of a stage on its own hold node, the second diode's npn still takes (1 + bf) times its junction's current from the stage.
     - serious
     - The second diode's deep n-well goes to the hold node below, so its collector current flows forward and only the base current is lost.
     - Hand view with the capacitance-free copy at -10 dBm: 2.660, 2.245 and 2.352 uA at tt, ss_cold and ff_hot against 2.5 uA (``tclsh bench/lnet.tcl hand``, extracted, doc/attempts/sensitivity-5.md). The macro's rows on the kit's npn miss at every corner (pending ``sensitivity_rail``).
   * - The npn's junction capacitances are counted twice: its cje lies across the anode junction that BSIM already carries, and its cjc and cjs across the wells that the schematic and the extraction estimate. That is about 20 fF a pump node, 0.21 pF at a 0.99 pF pin.
     - serious
     - A copy of the kit's npn with its capacitances at zero, generated at build time outside the repository, and the wells' whole estimated junctions back in the views.
     - model/npn_copy.tcl writes the copy at build time into a folder outside the repository (tests/test_npn_copy.tcl). signoff takes only kit devices into a view and refuses the copy, so it runs on the hand view build/layout/multiplier/multiplier_dc.spice only (pending ``npn_copy_in_views``).
   * - The rail falls as the field rises at ff_hot.
     - serious
     - The tie above, which returns the collector current forward.
     - Row ``strong_field`` and ``make power-sweep`` (doc/power_sweep.md).
   * - The first diode's p-well forward-biases into its deep n-well at the crests (0.56 to 0.68 V at 0 dBm), and the substrate pnp is not modelled.
     - moderate
     - Report the peak forward bias of every well junction with the chosen tie.
     - bench/well_bias.tcl at 0 dBm on the hand view: the pump wells are forward-biased by 0.685 to 0.704 V at tt, 0.723 to 0.743 V at ss_cold and 0.635 to 0.652 V at ff_hot, the hold wells by 0.116 to 0.165 V. The p-well to deep n-well diode current and the substrate pnp are in no view (pending ``well_forward_bias``).
   * - LVS cannot see the deep n-well's tie.
     - moderate
     - A check of the tie on the drawn cell and a planted layout fault.
     - Not built. Pending ``dnw_tie_lvs``.
   * - The npn is scaled by area only. The anode strip's perimeter is 1.84 times that of the model's emitter, and the lateral npn to the ring is missing.
     - moderate
     - Run the sensitivity case with m = 2.40.
     - Hand view at -10 dBm with m = 2.40: 2.647, 2.231 and 2.475 uA at tt, ss_cold and ff_hot against 2.660, 2.245 and 2.352 uA at m = 1.305 (doc/attempts/sensitivity-5.md).
   * - The limiter is idle at 0 dBm, the pump wells' capacitance was taken at the earlier bias, and the network was designed at 4 uA.
     - minor
     - Design the network again at the macro's draw with the wells at their new bias.
     - Network designed again at tt, 1.40 V and 2.5 uA on the hand view (11.28 - j231.6 Ohm, ``make lnet``).

The reviewer found these closed: the deep n-well to substrate bias, latch-up, the loss of the field, the layout's spacing and the wording of the specification.

Findings on the merged design
=============================

These came up while the quiescent cut, the power-good release and the deep n-well tie were first run together.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With rst high the LDO's loop at a 0.2 uA load has a negative phase margin: -29.7, -11.6 and -40.1 degrees at tt, ss_cold and ff_hot. The benches load 2 uA during a wake; held in that state at a 0.2 uA load, vreg rings.
     - serious
     - None yet.
     - ldo_loop's figures ``pm_reset_*`` (no row). Pending ``ldo_held_margin``.
   * - On the start-up bench's power-up at ff_hot, reset is released with vreg at 1.134 V while vref is still settling.
     - moderate
     - None yet.
     - Start-up bench, ``released_low_v`` (no row). Pending ``power_up_release_ff_hot``.
   * - A power-good mirror of regular pfets came down from the rail too slowly after a start-up at ss_cold, and the mc bench released 18 of 30 samples below 1.14 V.
     - serious
     - The mirror went back to lvt pfets (8/12 um).
     - Row ``reset_in_window_mismatch``.
   * - The mc bench wakes 20 us after power-up, while the reference may still be starting.
     - minor
     - None. ref_ok holds reset until the reference has started.
     - Row ``mismatch_reset``.
   * - With the new deep n-well tie the multiplier alone pushes the powered-down rail into the limiter's range at 0 dBm, where the macro's clamp bench shows the clamp's gate near 0.4 V and the rail above 1.95 V at tt and ss_cold.
     - serious
     - The limiter's Miller capacitor was halved to one 1.5 pF unit, so the clamp's gate slews on the 10 nA floor, and the limiter's onset bench now feeds ib_lim from the rail as the reference does (note 'Limiter: the clamp gate slewed too slowly on a 10 nA floor'). The clamp bench holds a level whose held current still creeps for twice as long, and under the clamp judges the creep by the level it moves.
     - Row ``limiter``: 1.778 V settled at tt; at ss_cold and ff_hot the judged rail does not settle within six attempts (last levels 1.849 and 1.689 V), pending. Rows ``limiter_stability`` (62.4 degrees worst), ``limiter_overshoot`` and ``limiter_recovery`` met, and the limiter's own configuration passes (clamp_sink 1.823 V worst).
   * - The logic bench failed 38 checks at tt once the diode fit carried the kit's npn, because the model's multiplier no longer starts the reference at -10 dBm.
     - serious
     - The logic bench fits the model's multiplier on the hand view with the capacitance-free npn, the view that the held network was designed on, and runs its own trim search. The falling-vreg sequence now goes down to 0.5 V, below vreg_hi's falling level of 0.590 V at tt (note 'Logic: the field sequences on the multiplier with the kit's npn').
     - Row ``logic_bench``: 0 failed checks on the RTL and the gate netlist at tt; the planted fault boost_past_vreg_hi still fails it. Pending ``logic_multiplier_view``.
   * - On millisecond ramps with ff at 70 C the start-up pulse ends before the core runs; reset follows the rail by about a millisecond.
     - minor
     - None; the datasheet says so and gives ldo_stability's state.
     - No row sets power-up time.
   * - At ff and 70 C with high resistors and capacitors, boost ends at 0.75 V and reset releases 22.6 us after pd falls.
     - serious
     - None. Four attempts each lost a row that holds.
     - Crossed configuration, row ``wake``. Pending ``wake_crossing``.
