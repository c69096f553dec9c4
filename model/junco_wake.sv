// Real-number model of the junco-wake rail, supply and reset timing around its class-C multiplier.
`timescale 1ns/1ps

module junco_wake_model (
    input  logic field,      // carrier present, at the source power of +prf_dbm
    input  logic pd,         // power-down pin
    input  logic ldo_en,     // from wake_ctrl
    input  logic por_en,     // from wake_ctrl
    input  logic boost,      // from wake_ctrl
    input  logic rst,        // from wake_ctrl
    output logic ref_ok,     // reference core current established
    output logic por_ok,     // POR decision, with hysteresis, released once vreg is also good
    output logic vreg_hi,    // vreg above the vreg_hi threshold
    output logic rst_n       // low whenever rst is high or vreg has collapsed
);

    real vrect;  // rail (V)
    real vreg;   // regulated supply (V)

    localparam integer STEP_NS = 2;
    localparam real STEP = STEP_NS * 1e-9;
    localparam integer RAIL_POINTS = 121;
    localparam real RAIL_SPACING = 0.02;   // V, rail table from 0 to 2.4 V

    model_params keys();
    field_drive drive();

    string path;
    real prf_dbm, rail_v;
    bit rail_forced;

    // block parameters, named as in the parameter file
    real cstore, creg, load_a, load_per_v;
    real ref_delay, ref_start, ref_drop, iq_pd, iq_awake, iq_reset;
    real por_release, por_assert, por_good, por_charge, fb_ratio, fb_gain, fb_tau, ref_dip, ref_dip_share, ref_hold, por_delay, por_enable, por_rail, tap_gain, tap_tau;
    real hi_rise, hi_fall, hi_delay;
    real boost_a, vreg_target, fast_fraction, fast_tau, slow_tau, ldo_restart, ldo_dropout, clamp_v, clamp_s;
    real held_fraction, held_fast_tau, held_tau, held_slew, held_peak;
    real fast_share, slow_share, held_fast_share, held_share;  // part of each gap closed in one step

    real rail_current[0:RAIL_POINTS - 1];  // multiplier output at each rail, carrier on

    function automatic real table_current(input real rail);
        real position;
        integer k;
        position = rail / RAIL_SPACING;
        if (position <= 0.0) return rail_current[0];
        k = $rtoi(position);
        if (k >= RAIL_POINTS - 1) return rail_current[RAIL_POINTS - 1];
        return rail_current[k] + (rail_current[k + 1] - rail_current[k]) * (position - k);
    endfunction

    // SET-UP
    integer k;
    real source_peak;

    initial begin
        if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params file given");
        prf_dbm = -10.0;
        void'($value$plusargs("prf_dbm=%f", prf_dbm));
        rail_forced = $value$plusargs("rail_v=%f", rail_v);

        keys.load(path);
        drive.load(path);
        cstore = keys.positive("cstore_f");
        creg = keys.positive("creg_f");
        load_a = keys.get("load_a");
        load_per_v = keys.positive("load_per_v");
        ref_delay = keys.positive("ref_delay_s");
        ref_start = keys.positive("ref_start_v");
        ref_drop = keys.positive("ref_drop_v");
        iq_pd = keys.get("iq_pd_a");
        iq_awake = keys.get("iq_awake_a");
        iq_reset = keys.get("iq_reset_a");
        por_release = keys.positive("por_release_v");
        por_assert = keys.positive("por_assert_v");
        por_good = keys.positive("por_good_v");
        por_charge = keys.positive("por_good_vs");
        fb_ratio = keys.positive("fb_ratio");
        fb_gain = keys.positive("fb_gain");
        fb_tau = keys.positive("fb_tau_s");
        ref_dip = keys.get("ref_dip_v");
        ref_hold = keys.get("ref_hold_v");
        ref_dip_share = $exp(-STEP / keys.positive("ref_dip_tau_s"));
        por_delay = keys.get("por_delay_s");
        por_enable = keys.get("por_enable_s");
        por_rail = keys.positive("por_rail_v");
        tap_gain = keys.positive("por_tap_gain");
        tap_tau = keys.positive("por_tap_tau_s");
        hi_rise = keys.positive("vreg_hi_rise_v");
        hi_fall = keys.positive("vreg_hi_fall_v");
        hi_delay = keys.get("vreg_hi_delay_s");
        boost_a = keys.positive("boost_a");
        vreg_target = keys.positive("vreg_target_v");
        fast_fraction = keys.get("ldo_fast_fraction");
        fast_tau = keys.positive("ldo_fast_tau_s");
        slow_tau = keys.positive("ldo_slow_tau_s");
        held_fraction = keys.get("ldo_held_fraction");
        held_fast_tau = keys.positive("ldo_held_fast_tau_s");
        held_tau = keys.positive("ldo_held_tau_s");
        held_slew = keys.positive("ldo_held_slew_v_s");
        held_peak = keys.positive("ldo_held_peak_v");
        if (fast_fraction < 0.0 || fast_fraction > 1.0) $fatal(1, "ldo_fast_fraction %g is not a fraction", fast_fraction);
        if (held_fraction < 0.0 || held_fraction > 1.0) $fatal(1, "ldo_held_fraction %g is not a fraction", held_fraction);
        fast_share = 1.0 - $exp(-STEP / fast_tau);
        slow_share = 1.0 - $exp(-STEP / slow_tau);
        held_fast_share = 1.0 - $exp(-STEP / held_fast_tau);
        held_share = 1.0 - $exp(-STEP / held_tau);
        ldo_restart = keys.get("ldo_restart_s");
        ldo_dropout = keys.get("ldo_dropout_v");
        clamp_v = keys.positive("clamp_v");
        clamp_s = keys.positive("clamp_s");
        if (por_release <= por_assert) $fatal(1, "POR release %g V is not above assert %g V", por_release, por_assert);
        if (hi_rise <= hi_fall) $fatal(1, "vreg_hi rise %g V is not above fall %g V", hi_rise, hi_fall);

        // The rail table is built once for the carrier's power; a forced rail needs none.
        if (!rail_forced) begin
            drive.multiplier.steps = 180;
            source_peak = drive.source_peak(prf_dbm);
            for (k = 0; k < RAIL_POINTS; k = k + 1)
                rail_current[k] = drive.field_current(k * RAIL_SPACING, source_peak);
        end
    end

    // STATE
    real reference_time, por_time, por_on_time, hi_time, ldo_on_time, good_charge, fb_level, vref_error;
    real carrier, draw, clamp, supply, load, goal, step, tap, fast_gap, vreg_last;
    real fraction, quick_share, settle_share, quick_step, slow_step;
    bit por_state, hi_state, restarted, regulating, held, was_held;

    initial begin
        vrect = 0.0;
        vreg = 0.0;
        reference_time = 0.0;
        por_time = 0.0;
        por_on_time = 0.0;
        good_charge = 0.0;
        fb_level = 0.0;
        vref_error = 0.0;
        hi_time = 0.0;
        tap = 0.0;
        vreg_last = 0.0;
        ldo_on_time = 0.0;
        restarted = 0;
        regulating = 0;
        held = 0;
        was_held = 0;
        fast_gap = 0.0;
        por_state = 0;
        hi_state = 0;
        ref_ok = 0;
        por_ok = 0;
        vreg_hi = 0;
        rst_n = 0;
    end

    always #(STEP_NS) begin
        // RAIL
        load = load_a * $tanh(load_per_v * (vreg > 0.0 ? vreg : 0.0));
        if (rail_forced && field === 1'b1) begin
            vrect = rail_v;
        end else begin
            carrier = (field === 1'b1) ? table_current(vrect) : 0.0;
            // Bias currents follow the reference, which runs from its start rail. The reset state
            // adds the LDO's raised tail and its bleed on vreg.
            if (ldo_en !== 1'b1) draw = iq_pd;
            else draw = iq_awake + (rst === 1'b1 ? iq_reset : 0.0);
            draw = draw * (vrect < ref_start ? vrect / ref_start : 1.0);
            clamp = vrect > clamp_v ? clamp_s * (vrect - clamp_v) : 0.0;
            vrect = vrect + (carrier - draw - clamp - supply) * STEP / cstore;
            if (vrect < 0.0) vrect = 0.0;
        end

        // LDO
        // It sources nothing before the reference core runs, since its bias and its boost mirror
        // come from the core. It can only source, so at or above its goal vreg falls with the load.
        // After an enable without boost it sources nothing until its pass gate has come down from
        // the rail; a boost sets the amplifier's operating point, so no restart follows it.
        if (ldo_en !== 1'b1) begin
            ldo_on_time = 0.0;
            restarted = 0;
        end else begin
            ldo_on_time = ldo_on_time + STEP;
            if (boost === 1'b1 || ldo_on_time >= ldo_restart) restarted = 1;
        end
        if (ldo_en !== 1'b1 || reference_time <= 0.0 || (boost !== 1'b1 && !restarted)) begin
            step = -load * STEP / creg;
            supply = 0.0;
            regulating = 0;
        end else if (boost === 1'b1) begin
            step = (boost_a - load) * STEP / creg;
            supply = boost_a;
            regulating = 0;
        end else begin
            // While rst is high the raised tail carries vreg toward the settled level along its own
            // approach, and once rst falls the normal tail takes over. Each gap closes in a fast
            // and a slow part; the fast one is set up as regulation starts or rst changes, and
            // whatever the goal does later falls to the slow one.
            held = rst === 1'b1;
            // The raised tail carries vreg past its settled level, to the peak seen with rst high.
            goal = held && held_peak > vreg_target ? held_peak : vreg_target;
            if (goal > vrect - ldo_dropout) goal = vrect - ldo_dropout;
            fraction = held ? held_fraction : fast_fraction;
            quick_share = held ? held_fast_share : fast_share;
            settle_share = held ? held_share : slow_share;
            if (!regulating || held != was_held) fast_gap = goal > vreg ? fraction * (goal - vreg) : 0.0;
            regulating = 1;
            was_held = held;
            quick_step = fast_gap * quick_share;
            if (goal > vreg) begin
                // With rst high the slow part climbs no faster than the raised tail slews.
                slow_step = (goal - vreg - fast_gap) * settle_share;
                if (held && slow_step > held_slew * STEP) slow_step = held_slew * STEP;
                step = quick_step + slow_step;
                supply = load + creg * step / STEP;
            end else begin
                step = -load * STEP / creg;
                supply = 0.0;
            end
            fast_gap = fast_gap - quick_step;
        end
        if (vreg + step > vrect) step = vrect - vreg;
        if (vreg + step < 0.0) step = -vreg;
        vreg = vreg + step;

        // A boost into a vreg that has reached the rail takes only what the load and creg take,
        // because the pass device then has no drop left to carry more.
        if (boost === 1'b1 && supply > 0.0) begin
            supply = load + creg * step / STEP;
            if (supply < 0.0) supply = 0.0;
        end

        // POR TAP
        // The divider's capacitors pass a fast change of vreg with more gain than its resistors,
        // so the tap, counted in vreg, leads vreg and settles back to it.
        // The change is read from vreg itself, so that a bench may drive vreg. The LDO's feedback
        // tap, which the power-good comparator reads, leads vreg in the same way.
        tap = tap + tap_gain * (vreg - vreg_last) + (vreg - tap) * STEP / tap_tau;
        fb_level = fb_level + fb_gain * (vreg - vreg_last) + (vreg - fb_level) * STEP / fb_tau;
        vreg_last = vreg;

        // VREF
        // The LDO's enable pulls the shared vref down, and it recovers over some microseconds to a
        // level that stays lower while rst is high.
        if (ldo_en === 1'b1 && ldo_on_time <= STEP) vref_error = ref_dip;
        else vref_error = vref_error * ref_dip_share;

        // REFERENCE
        if (vrect >= ref_start) reference_time = reference_time + STEP;
        else if (vrect < ref_drop) reference_time = 0.0;
        ref_ok = reference_time >= ref_delay;

        // POR AND VREG_HI
        // Each comparator has hysteresis, and its output follows once it has held for its delay.
        // The POR needs its own start time after an enable, and drops its decision on a rail too
        // low for its comparator whatever vreg is. It releases only once the power-good comparator
        // also reports, whose output node integrates the distance of fb above vref from the enable
        // on, counted in vreg against its level, and cannot rise above the rail. Its latch then
        // ignores it until the POR asserts.
        if (por_en !== 1'b1) begin
            por_state = 0;
            por_time = 0.0;
            por_on_time = 0.0;
            good_charge = 0.0;
            por_ok = 0;
        end else begin
            por_on_time = por_on_time + STEP;
            good_charge = good_charge + (fb_level + (vref_error + (rst === 1'b1 ? ref_hold : 0.0)) / fb_ratio - por_good) * STEP;
            if (good_charge < 0.0) good_charge = 0.0;
            if (good_charge > por_charge) good_charge = por_charge;
            if (tap >= por_release && good_charge >= por_charge && vrect >= por_rail) por_state = 1;
            else if (tap < por_assert || vrect < por_rail) por_state = 0;
            por_time = (por_state != por_ok) ? por_time + STEP : 0.0;
            if (por_time >= por_delay && (!por_state || por_on_time >= por_enable)) begin
                por_ok = por_state;
                por_time = 0.0;
            end
        end

        if (vreg >= hi_rise) hi_state = 1;
        else if (vreg < hi_fall) hi_state = 0;
        hi_time = (hi_state != vreg_hi) ? hi_time + STEP : 0.0;
        if (hi_time >= hi_delay) begin
            vreg_hi = hi_state;
            hi_time = 0.0;
        end

        // RESET PIN
        // rst_n is driven from vreg, so it reads low once vreg is below half its regulated level.
        rst_n = rst === 1'b0 && vreg >= 0.5 * vreg_target;
    end

endmodule
