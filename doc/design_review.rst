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
