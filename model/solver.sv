// Pin drive and power at which the multiplier of +params delivers +iload at +vout.
module multiplier_solver;

  localparam real PI = 3.14159265358979;

  class_c multiplier();

  string path;
  real vout, iload, amplitude, bias, vrf, power, forward, reverse, phi, rin;
  integer k;

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params file given");
    multiplier.load(path);
    vout = 1.5;
    iload = 10e-6;
    void'($value$plusargs("vout=%f", vout));
    void'($value$plusargs("iload=%f", iload));
    if (vout <= 0.0 || iload <= 0.0) $fatal(1, "bad operating point %g V, %g A", vout, iload);

    amplitude = multiplier.amplitude_for(vout, iload);
    $display("peak_a = %.6e", multiplier.peak);
    $display("peak_vrf_v = %.6e", multiplier.peak_amplitude / multiplier.divider());
    if (amplitude < 0.0) begin
      $display("error: no amplitude delivers %g A at %g V", iload, vout);
      $finish;
    end

    bias = -vout / (2.0 * multiplier.stages);
    vrf = amplitude / multiplier.divider();
    forward = multiplier.forward_power(amplitude, bias);
    reverse = multiplier.leak_average(amplitude, bias, 1);
    power = multiplier.pin_power(amplitude, bias);
    phi = 2.0 * $acos((multiplier.von - bias) / amplitude) * 180.0 / PI;
    rin = vrf * vrf / (2.0 * power);

    $display("vd_v = %.6e", amplitude);
    $display("vrf_v = %.6e", vrf);
    $display("pin_w = %.6e", power);
    $display("forward_w = %.6e", forward);
    $display("reverse_w = %.6e", reverse);
    $display("pin_dbm = %.6f", 10.0 * $log10(power / 1e-3));
    $display("eff_pct = %.6f", 100.0 * vout * iload / power);
    $display("phi_deg = %.4f", phi);
    $display("leak_a = %.6e", multiplier.leak_average(amplitude, bias, 0));
    $display("reverse_peak_v = %.6f", amplitude - bias);
    $display("cin_f = %.6e", multiplier.input_capacitance());
    $display("rin_ohm = %.6e", rin);
    for (k = 1; k <= multiplier.stages; k = k + 1) begin
      $display("node_a%0d_v = %.6f", k, (k - 0.5) * vout / multiplier.stages);
      $display("node_b%0d_v = %.6f", k, k * vout / multiplier.stages);
    end
    $finish;
  end

endmodule
