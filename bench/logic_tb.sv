`timescale 1ns/1ps

module logic_tb;

  localparam realtime STEADY = 20;        // ns an input must hold before its outputs are judged
  localparam realtime POLL = 50;          // ns between monitor samples
  localparam realtime RAIL_UP = 2e6;      // ns for the carrier to bring the macro up
  localparam realtime WAKE = 20e3;        // ns from pd falling to reset release, the specification's
  localparam realtime COLLAPSE = 2e6;     // ns for vreg to collapse without its LDO or carrier
  localparam real VREG_LOW = 1.14;
  localparam real VREG_HIGH = 1.26;
  localparam real SETTLED = 0.005;        // V that vreg may move over the last 10 us of a settled state
  localparam real VREG_BOTTOM = 0.5;      // V at the end of the falling vreg, below vreg_hi's falling level

  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;

  task automatic check(input bit passed, input string what);
    checks++;
    if (!passed) begin
      failures++;
      if (failures <= 40) $display("FAIL at %0.3f us: %s", $realtime / 1e3, what);
    end
  endtask

  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  // INTENDED BEHAVIOUR
  // {ldo_en, por_en, boost, rst}. Power-down turns the LDO and the POR off and holds reset. Awake,
  // boost charges creg only while vreg is below both the POR threshold and vreg_hi, and reset holds
  // until both the POR and the reference report.
  function automatic logic [3:0] intended(input logic pd, por_ok, ref_ok, vreg_hi);
    if (pd === 1'b1) return 4'b0001;
    return {2'b11, !por_ok && !vreg_hi, !(por_ok && ref_ok)};
  endfunction

  // CONTROL ALONE
  logic t_pd, t_por_ok, t_ref_ok, t_vreg_hi;
  wire t_ldo_en, t_por_en, t_boost, t_rst;

  wake_ctrl alone (
      .pd(t_pd), .por_ok(t_por_ok), .ref_ok(t_ref_ok), .vreg_hi(t_vreg_hi),
      .ldo_en(t_ldo_en), .por_en(t_por_en), .boost(t_boost), .rst(t_rst));

  task automatic apply_alone(input logic pd, por_ok, ref_ok, vreg_hi);
    {t_pd, t_por_ok, t_ref_ok, t_vreg_hi} = {pd, por_ok, ref_ok, vreg_hi};
    #(STEADY);
  endtask

  // CONTROL WITH THE MODEL
  logic field, pd;
  wire ldo_en, por_en, boost, rst, ref_ok, por_ok, vreg_hi, rst_n;

  wake_ctrl ctrl (
      .pd(pd), .por_ok(por_ok), .ref_ok(ref_ok), .vreg_hi(vreg_hi),
      .ldo_en(ldo_en), .por_en(por_en), .boost(boost), .rst(rst));

  junco_wake_model model (
      .field(field), .pd(pd), .ldo_en(ldo_en), .por_en(por_en), .boost(boost), .rst(rst),
      .ref_ok(ref_ok), .por_ok(por_ok), .vreg_hi(vreg_hi), .rst_n(rst_n));

  // MONITOR
  // Once the bench has asserted pd, every output of the control and rst_n must be known, and the
  // control must give its intended outputs for inputs that have held for STEADY.
  bit monitoring = 0;
  realtime inputs_changed = 0, rst_changed = 0;
  int boost_rises = 0, rst_n_falls = 0;
  real vreg_peak = 0;

  always @(pd, por_ok, ref_ok, vreg_hi) inputs_changed = $realtime;
  always @(rst) rst_changed = $realtime;
  always @(posedge boost) boost_rises++;
  always @(negedge rst_n) rst_n_falls++;
  wire [4:0] outputs = {ldo_en, por_en, boost, rst, rst_n};

  // Samples fall half a nanosecond off the grid on which the bench and the gates switch, so that
  // no sample races an input change in the same time step.
  initial begin
    #(0.5);
    forever begin
      #(POLL);
      if (monitoring) begin
        if ($realtime - inputs_changed >= STEADY)
          check({ldo_en, por_en, boost, rst} === intended(pd, por_ok, ref_ok, vreg_hi),
                $sformatf("outputs %b for pd %b por_ok %b ref_ok %b vreg_hi %b", {ldo_en, por_en, boost, rst},
                          pd, por_ok, ref_ok, vreg_hi));
        if ($realtime - rst_changed >= STEADY && rst === 1'b1)
          check(rst_n === 1'b0, "rst_n high while rst is asserted");
        if (model.vreg > vreg_peak) vreg_peak = model.vreg;
        foreach (outputs[index])
          if (!known(outputs[index])) unknown_outputs++;
      end
    end
  end

  // Waits until the condition holds, or fails the check after the timeout.
  `define WAIT_FOR(condition, timeout, what) \
    begin \
      realtime deadline; \
      deadline = $realtime + (timeout); \
      while (!(condition) && $realtime < deadline) #10; \
      check(condition, what); \
    end

  // Runs for a while and judges vreg as settled in the window, with rst_n released throughout.
  task automatic settle(input realtime span, input string state);
    real start;
    int falls;
    falls = rst_n_falls;
    #(span - 10e3);
    start = model.vreg;
    #10e3;
    check(model.vreg >= VREG_LOW && model.vreg <= VREG_HIGH,
          $sformatf("%s: vreg %.4f V outside the window", state, model.vreg));
    check(model.vreg - start < SETTLED && start - model.vreg < SETTLED,
          $sformatf("%s: vreg moved %.4f V over 10 us", state, model.vreg - start));
    check(rst_n === 1'b1, $sformatf("%s: rst_n low at the end", state));
    check(rst_n_falls == falls, $sformatf("%s: rst_n asserted %0d times after its release", state, rst_n_falls - falls));
  endtask

  realtime mark;
  int rises, falls;
  real ramp;

  initial begin
    {t_pd, t_por_ok, t_ref_ok, t_vreg_hi} = 4'bxxxx;
    field = 1'b0;
    pd = 1'b1;

    // RESET TEST
    // With pd asserted every output is set, whatever the analog inputs, known or not.
    for (int code = 0; code < 27; code++) begin
      logic [2:0] analog;
      int rest;
      rest = code;
      for (int digit = 0; digit < 3; digit++) begin
        analog[digit] = rest % 3 == 2 ? 1'bx : 1'(rest % 3);
        rest /= 3;
      end
      apply_alone(1'b1, analog[2], analog[1], analog[0]);
      if (!known(t_ldo_en)) unknown_outputs++;
      if (!known(t_por_en)) unknown_outputs++;
      if (!known(t_boost)) unknown_outputs++;
      if (!known(t_rst)) unknown_outputs++;
      check({t_ldo_en, t_por_en, t_boost, t_rst} === 4'b0001,
            $sformatf("power-down with analog inputs %b gives %b", analog, {t_ldo_en, t_por_en, t_boost, t_rst}));
    end

    // TRUTH TABLE
    for (int code = 0; code < 16; code++) begin
      apply_alone(code[3], code[2], code[1], code[0]);
      check({t_ldo_en, t_por_en, t_boost, t_rst} === intended(code[3], code[2], code[1], code[0]),
            $sformatf("inputs %b give %b", 4'(code), {t_ldo_en, t_por_en, t_boost, t_rst}));
    end

    // POWER-UP IN POWER-DOWN
    // The carrier comes on while pd is asserted and the model's outputs may still be unknown. pd
    // falls once the reference runs.
    #(1e3);
    monitoring = 1;
    #(1e3);
    field = 1'b1;
    mark = $realtime;
    `WAIT_FOR(ref_ok === 1'b1, RAIL_UP, "power-up: the reference never started")
    if (ref_ok === 1'b1) $display("reference_start_us = %.3f", ($realtime - mark) / 1e3);
    check(rst_n === 1'b0 && boost === 1'b0, "power-up: reset released or boost on in power-down");
    #(10e3);
    pd = 1'b0;
    mark = $realtime;
    `WAIT_FOR(rst_n === 1'b1, WAKE, "power-up: rst_n not released in time")
    if (rst_n === 1'b1) $display("wake_us = %.3f", ($realtime - mark) / 1e3);
    check(boost_rises == 1, $sformatf("power-up: boost rose %0d times", boost_rises));
    if (rst_n === 1'b1)
      check(por_ok === 1'b1 && ref_ok === 1'b1, "power-up: rst_n released before the POR and the reference");
    settle(100e3, "power-up");

    // SHORT POWER-DOWN
    // creg holds vreg above vreg_hi through 1 us, so boost must stay off when pd falls.
    rises = boost_rises;
    pd = 1'b1;
    #(200);
    check(rst_n === 1'b0, "short power-down: rst_n not asserted");
    #(800);
    check(vreg_hi === 1'b1, "short power-down: vreg fell below vreg_hi within 1 us");
    pd = 1'b0;
    mark = $realtime;
    vreg_peak = 0;
    `WAIT_FOR(rst_n === 1'b1, WAKE, "short power-down: rst_n not released in time")
    if (rst_n === 1'b1) $display("short_pd_release_us = %.3f", ($realtime - mark) / 1e3);
    // The held amplifier brings vreg back on the slow part of its approach, near 45 us.
    settle(300e3, "short power-down");
    check(boost_rises == rises, "short power-down: boost came on after the pulse");
    check(vreg_peak <= VREG_HIGH, $sformatf("short power-down: vreg peaked at %.4f V", vreg_peak));

    // LONG POWER-DOWN
    rises = boost_rises;
    pd = 1'b1;
    `WAIT_FOR(vreg_hi === 1'b0, COLLAPSE, "long power-down: vreg never collapsed")
    #(10e3);
    pd = 1'b0;
    mark = $realtime;
    vreg_peak = 0;
    `WAIT_FOR(rst_n === 1'b1, WAKE, "long power-down: rst_n not released in time")
    if (rst_n === 1'b1) $display("long_pd_release_us = %.3f", ($realtime - mark) / 1e3);
    check(boost_rises == rises + 1, $sformatf("long power-down: boost rose %0d times", boost_rises - rises));
    // After a boost the last part of vreg's approach has a time constant near 45 us.
    settle(300e3, "long power-down");
    check(vreg_peak <= VREG_HIGH, $sformatf("long power-down: vreg peaked at %.4f V", vreg_peak));

    // FALLING VREG
    // vreg is forced down a ramp of 10 mV/us with the carrier on and pd low, as under a load that
    // the rail cannot carry. Reset must be asserted by the bottom of the ramp, and boost must
    // bring vreg back once the ramp is released. The LDO drains cstore while it works against the
    // ramp, so the release waits for the carrier to recharge the rail.
    falls = rst_n_falls;
    rises = boost_rises;
    ramp = model.vreg;
    force model.vreg = ramp;
    while (ramp > VREG_BOTTOM) begin
      #(100);
      ramp -= 0.001;
    end
    #(STEADY);
    check(rst_n === 1'b0 && rst_n_falls == falls + 1, "falling vreg: rst_n not asserted once");
    check(boost === 1'b1, $sformatf("falling vreg: boost off with vreg at %.2f V", VREG_BOTTOM));
    release model.vreg;
    mark = $realtime;
    vreg_peak = 0;
    `WAIT_FOR(rst_n === 1'b1, RAIL_UP, "falling vreg: rst_n never released")
    if (rst_n === 1'b1) $display("falling_vreg_release_us = %.3f", ($realtime - mark) / 1e3);
    check(boost_rises == rises + 1, $sformatf("falling vreg: boost rose %0d times", boost_rises - rises));
    settle(300e3, "falling vreg");
    check(vreg_peak <= VREG_HIGH, $sformatf("falling vreg: vreg peaked at %.4f V", vreg_peak));

    // FIELD LOSS AND POWER-UP WITH PD LOW
    // The carrier returns to a discharged rail with pd low, so boost is asserted from the start.
    field = 1'b0;
    mark = $realtime;
    `WAIT_FOR(rst_n === 1'b0, COLLAPSE, "field loss: rst_n never asserted")
    if (rst_n === 1'b0) $display("field_loss_reset_us = %.3f", ($realtime - mark) / 1e3);
    `WAIT_FOR(ref_ok === 1'b0 && vreg_hi === 1'b0, COLLAPSE, "field loss: the macro never went down")
    #(100e3);
    field = 1'b1;
    mark = $realtime;
    `WAIT_FOR(rst_n === 1'b1, RAIL_UP, "power-up with pd low: rst_n never released")
    if (rst_n === 1'b1) $display("power_up_us = %.3f", ($realtime - mark) / 1e3);
    if (rst_n === 1'b1)
      check(por_ok === 1'b1 && ref_ok === 1'b1, "power-up with pd low: rst_n released before the POR and the reference");
    settle(100e3, "power-up with pd low");

    monitoring = 0;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("logic bench complete");
    $finish;
  end

endmodule
