// Class-C conduction solver of the Dickson multiplier, per-corner diode fit.
module multiplier_solver;

  real von, rd;                  // forward fit (V, ohm)
  real reverse_volts[0:999], reverse_amps[0:999]; // reverse branch table, ascending
  integer reverse_points;
  string leak_file;
  real coupling, node_cap, bottom_cap; // per stage (F)
  real vout, iload, freq;
  integer stages;

  localparam real PI = 3.14159265358979;
  localparam integer STEPS = 720;

  // REVERSE BRANCH
  // The reversed diode's drain junction is forward biased, so its current comes from the swept table.
  // Beyond the table it grows on the last segment's slope.
  function automatic real reverse_current(input real vdiode);
    real vr;
    integer k;
    vr = -vdiode;
    reverse_current = 0.0;
    if (vr > 0.0 && reverse_points > 1) begin
      k = 1;
      while (k < reverse_points - 1 && reverse_volts[k] < vr) k = k + 1;
      reverse_current = reverse_amps[k - 1] + (reverse_amps[k] - reverse_amps[k - 1])
                        * (vr - reverse_volts[k - 1]) / (reverse_volts[k] - reverse_volts[k - 1]);
      if (reverse_current < 0.0) reverse_current = 0.0;
    end
  endfunction

  task automatic read_reverse(input string path);
    integer handle, count;
    real volts, amps;
    reverse_points = 0;
    handle = $fopen(path, "r");
    if (handle == 0) begin
      $display("error: cannot read %s", path);
      $finish;
    end
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%f %f\n", volts, amps);
      if (count == 2) begin
        if (reverse_points > 0 && volts <= reverse_volts[reverse_points - 1]) begin
          $display("error: %s is not ascending at %g V", path, volts);
          $finish;
        end
        reverse_volts[reverse_points] = volts;
        reverse_amps[reverse_points] = amps;
        reverse_points = reverse_points + 1;
      end else if (count != -1) begin
        $display("error: %s has a line that is not two numbers", path);
        $finish;
      end
    end
    $fclose(handle);
    if (reverse_points < 2) begin
      $display("error: %s holds fewer than two points", path);
      $finish;
    end
  endtask

  // Mean reverse current, or with weighted set the mean power that the carrier puts into it. The
  // reverse current runs from cathode to anode while the drive is low, so that power is positive
  // and adds to the forward branch's.
  function automatic real leak_average(input real amplitude, input real bias, input bit weighted);
    real sum, theta, vdiode;
    integer k;
    sum = 0.0;
    for (k = 0; k < STEPS; k = k + 1) begin
      theta = 2.0 * PI * (k + 0.5) / STEPS;
      vdiode = bias + amplitude * $cos(theta);
      if (weighted) sum = sum - amplitude * $cos(theta) * reverse_current(vdiode);
      else sum = sum + reverse_current(vdiode);
    end
    leak_average = sum / STEPS;
  endfunction

  // CONDUCTION
  // Forward current and power of one diode, with x = (Von - Vbias)/Vd. The paper's Eq. (9) is
  // printed without its factor Vd, which the integral of Eq. (8) gives.
  function automatic real forward_current(input real amplitude, input real bias);
    real x;
    x = (von - bias) / amplitude;
    if (x >= 1.0) forward_current = 0.0;
    else forward_current = amplitude / (PI * rd) * ($sqrt(1.0 - x * x) - x * $acos(x));
  endfunction

  function automatic real forward_power(input real amplitude, input real bias);
    real x;
    x = (von - bias) / amplitude;
    if (x >= 1.0) forward_power = 0.0;
    else forward_power = amplitude * amplitude / (2.0 * PI * rd) * ($acos(x) - x * $sqrt(1.0 - x * x));
  endfunction

  function automatic real net_current(input real amplitude, input real bias);
    net_current = forward_current(amplitude, bias) - leak_average(amplitude, bias, 0);
  endfunction

  // SOLUTION
  real bias, low, high, amplitude, divider, vrf, power, forward, reverse, phi, cin, rin, reverse_peak, peak, net;
  integer k, iteration;

  initial begin
    von = 0.3; rd = 1e3;
    reverse_points = 0;
    coupling = 450e-15; node_cap = 15e-15; bottom_cap = 5e-15;
    vout = 1.5; iload = 10e-6; freq = 915e6; stages = 5;
    void'($value$plusargs("von=%f", von));
    void'($value$plusargs("rd=%f", rd));
    if ($value$plusargs("leak_file=%s", leak_file)) read_reverse(leak_file);
    void'($value$plusargs("coupling=%f", coupling));
    void'($value$plusargs("node_cap=%f", node_cap));
    void'($value$plusargs("bottom_cap=%f", bottom_cap));
    void'($value$plusargs("vout=%f", vout));
    void'($value$plusargs("iload=%f", iload));
    void'($value$plusargs("freq=%f", freq));
    void'($value$plusargs("stages=%d", stages));

    if (stages < 1 || rd <= 0.0 || iload <= 0.0 || coupling <= 0.0) begin
      $display("error: bad inputs stages=%0d rd=%g iload=%g coupling=%g", stages, rd, iload, coupling);
      $finish;
    end

    // Every diode is biased by -Vout/2N and driven with the node amplitude Vd.
    bias = -vout / (2.0 * stages);

    // Walk up to the first amplitude that delivers the load, then bisect. The leakage grows faster
    // than the forward current at large amplitudes, so the net current is not monotonic.
    // The walk stops once the net current has fallen to half its peak below the load, or has
    // stayed negative for 0.5 V above turn-on.
    low = von - bias;
    high = low;
    peak = 0.0;
    net = net_current(high, bias);
    while (net < iload && high < von - bias + 4.0 && !(peak > 0.0 && net < 0.5 * peak)
           && !(peak <= 0.0 && high > von - bias + 0.5)) begin
      if (net > peak) peak = net;
      low = high;
      high = high + 0.005;
      net = net_current(high, bias);
    end
    if (net < iload) begin
      $display("error: no amplitude up to %g V delivers %g A", high, iload);
      $finish;
    end
    for (iteration = 0; iteration < 40; iteration = iteration + 1) begin
      amplitude = 0.5 * (low + high);
      if (net_current(amplitude, bias) < iload) low = amplitude;
      else high = amplitude;
    end
    amplitude = 0.5 * (low + high);

    // The coupling capacitor and the node parasitics divide the pin amplitude.
    divider = coupling / (coupling + node_cap);
    vrf = amplitude / divider;
    forward = forward_power(amplitude, bias);
    reverse = leak_average(amplitude, bias, 1);
    power = 2.0 * stages * (forward + reverse);
    phi = 2.0 * $acos((von - bias) / amplitude) * 180.0 / PI;
    cin = stages * (coupling * node_cap / (coupling + node_cap) + bottom_cap);
    rin = vrf * vrf / (2.0 * power);
    reverse_peak = amplitude - bias;

    $display("vd_v = %.6e", amplitude);
    $display("vrf_v = %.6e", vrf);
    $display("pin_w = %.6e", power);
    $display("forward_w = %.6e", forward);
    $display("reverse_w = %.6e", reverse);
    $display("pin_dbm = %.6f", 10.0 * $log10(power / 1e-3));
    $display("eff_pct = %.6f", 100.0 * vout * iload / power);
    $display("phi_deg = %.4f", phi);
    $display("leak_a = %.6e", leak_average(amplitude, bias, 0));
    $display("reverse_peak_v = %.6f", reverse_peak);
    $display("cin_f = %.6e", cin);
    $display("rin_ohm = %.6e", rin);
    for (k = 1; k <= stages; k = k + 1) begin
      $display("node_a%0d_v = %.6f", k, (k - 0.5) * vout / stages);
      $display("node_b%0d_v = %.6f", k, k * vout / stages);
    end
    $finish;
  end

endmodule
