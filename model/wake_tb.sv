// Wake-up, short power-down and loss of field of the model with wake_ctrl, on a held rail.
`timescale 1ns/1ps

module wake_tb;

    logic field, pd;
    logic ldo_en, por_en, boost, rst, ref_ok, por_ok, vreg_hi, rst_n;

    wake_ctrl control (.pd, .por_ok, .ref_ok, .vreg_hi, .ldo_en, .por_en, .boost, .rst);
    junco_wake_model dut (.field, .pd, .ldo_en, .por_en, .boost, .rst, .ref_ok, .por_ok, .vreg_hi, .rst_n);

    // SCHEDULE
    // As in the wake bench: 150 us in power-down, wake, a 1 us power-down pulse 100 us later, and
    // the field removed 100 us after that, so that cstore alone carries the macro and its load.
    localparam real WAKE_NS = 150e3;
    localparam real PULSE_NS = 250e3;
    localparam real PULSE_WIDTH_NS = 1e3;
    localparam real LOSS_NS = 350e3;
    localparam real STOP_NS = 600e3;

    real released_ns, released_vreg, pulse_released_ns, asserted_vreg, boost_vreg;
    integer pulse_releases;
    bit ok_at_wake;

    initial begin
        field = 1;
        pd = 1;
        released_ns = -1.0;
        pulse_released_ns = -1.0;
        asserted_vreg = -1.0;
        boost_vreg = -1.0;
        pulse_releases = 0;
        #(WAKE_NS) pd = 0;
        ok_at_wake = ref_ok;
        #(PULSE_NS - WAKE_NS) pd = 1;
        #(PULSE_WIDTH_NS) pd = 0;
        #(LOSS_NS - PULSE_NS - PULSE_WIDTH_NS) field = 0;
        #(STOP_NS - LOSS_NS);
        if (!ok_at_wake) $fatal(1, "ref_ok was still low when pd fell");
        if (released_ns < 0.0) $fatal(1, "rst_n was never released after the wake");
        if (pulse_released_ns < 0.0) $fatal(1, "rst_n was never released after the pulse");
        if (asserted_vreg < 0.0) $fatal(1, "rst_n was never asserted after the field was removed");
        $display("wake_us = %.6f", (released_ns - WAKE_NS) * 1e-3);
        $display("release_vreg_v = %.6f", released_vreg);
        $display("boost_vreg_v = %.6f", boost_vreg);
        $display("pulse_release_us = %.6f", (pulse_released_ns - PULSE_NS - PULSE_WIDTH_NS) * 1e-3);
        $display("pulse_releases = %0d", pulse_releases);
        $display("assert_vreg_v = %.6f", asserted_vreg);
        $finish;
    end

    // CROSSINGS
    // The last release in each window counts, as in the wake bench, since rst_n may be released
    // and asserted again while vreg recovers after the pulse.
    always @(posedge rst_n) begin
        if ($realtime > WAKE_NS && $realtime < PULSE_NS) begin
            released_ns = $realtime;
            released_vreg = dut.vreg;
        end
        if ($realtime > PULSE_NS + PULSE_WIDTH_NS && $realtime < LOSS_NS) begin
            pulse_released_ns = $realtime;
            pulse_releases = pulse_releases + 1;
        end
    end

    always @(negedge boost)
        if ($realtime > WAKE_NS && $realtime < PULSE_NS && boost_vreg < 0.0) boost_vreg = dut.vreg;

    always @(negedge rst_n)
        if ($realtime > LOSS_NS && asserted_vreg < 0.0) asserted_vreg = dut.vreg;

endmodule
