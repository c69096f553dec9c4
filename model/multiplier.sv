// Class-C conduction model of the Dickson multiplier, with its parameter file.

// PARAMETER FILE
// One "key value" pair a line, SI units. A line that is not exactly a key and a number is fatal,
// and so is a key that is asked for and missing.
module model_params;

  string names[0:1999];
  real values[0:1999];
  integer size = 0;

  function automatic bit is_number(input string word);
    real value;
    string tail;
    is_number = $sscanf(word, "%f%s", value, tail) == 1;
  endfunction

  task automatic load(input string path);
    integer handle, count, line_number;
    string line, key, word, rest;
    real value;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "cannot read the parameter file %s", path);
    line_number = 0;
    while ($fgets(line, handle)) begin
      line_number = line_number + 1;
      count = $sscanf(line, "%s %s %s", key, word, rest);
      if (count <= 0) continue;
      if (count != 2 || !is_number(word))
        $fatal(1, "%s line %0d is not a key and a number: %s", path, line_number, line);
      if (size > 1999) $fatal(1, "%s holds more than 2000 keys", path);
      void'($sscanf(word, "%f", value));
      names[size] = key;
      values[size] = value;
      size = size + 1;
    end
    $fclose(handle);
  endtask

  function automatic real get(input string key);
    integer k;
    for (k = 0; k < size; k = k + 1)
      if (names[k] == key) return values[k];
    $fatal(1, "the parameter file has no key %s", key);
    return 0.0;
  endfunction

  function automatic real positive(input string key);
    positive = get(key);
    if (positive <= 0.0) $fatal(1, "parameter %s is %g, not positive", key, positive);
  endfunction

endmodule


// CONDUCTION EQUATIONS
// Each of the 2N diodes sits at the bias -Vout/2N and is driven with the node amplitude Vd. The
// forward branch is the piecewise-linear fit (Von, Rd) of the corner's swept diode, the reverse
// branch its swept reverse current.
module class_c;

  localparam real PI = 3.14159265358979;

  model_params keys();

  real von, rd;                                   // forward fit (V, ohm)
  real coupling, node_cap, bottom_cap, frequency; // per stage (F), carrier (Hz)
  integer stages;
  integer steps = 720;                            // points of a cycle in the reverse integrals
  real reverse_volts[0:1999], reverse_amps[0:1999];
  integer reverse_points = 0;

  task automatic load(input string path);
    integer k;
    keys.load(path);
    von = keys.get("von_v");
    rd = keys.positive("rd_ohm");
    coupling = keys.positive("coupling_f");
    node_cap = keys.positive("node_cap_f");
    bottom_cap = keys.get("bottom_cap_f");
    frequency = keys.positive("frequency_hz");
    stages = $rtoi(keys.positive("stages"));
    reverse_points = $rtoi(keys.get("reverse_count"));
    if (reverse_points < 2 || reverse_points > 2000)
      $fatal(1, "the reverse table has %0d points", reverse_points);
    for (k = 0; k < reverse_points; k = k + 1) begin
      reverse_volts[k] = keys.get($sformatf("reverse_v_%0d", k));
      reverse_amps[k] = keys.get($sformatf("reverse_a_%0d", k));
      if (k > 0 && reverse_volts[k] <= reverse_volts[k - 1])
        $fatal(1, "the reverse table is not ascending at %g V", reverse_volts[k]);
    end
  endtask

  // REVERSE BRANCH
  // The reversed diode's drain junction is forward biased, so its current comes from the swept
  // table. Beyond the table it grows on the last segment's slope.
  function automatic real reverse_current(input real vdiode);
    real vr;
    integer low, high, middle;
    vr = -vdiode;
    reverse_current = 0.0;
    if (vr > 0.0) begin
      low = 0;
      high = reverse_points - 1;
      while (high - low > 1) begin
        middle = (low + high) / 2;
        if (reverse_volts[middle] < vr) low = middle;
        else high = middle;
      end
      reverse_current = reverse_amps[low] + (reverse_amps[high] - reverse_amps[low])
                        * (vr - reverse_volts[low]) / (reverse_volts[high] - reverse_volts[low]);
      if (reverse_current < 0.0) reverse_current = 0.0;
    end
  endfunction

  // Mean reverse current, or with weighted set the mean power that the carrier puts into it. The
  // reverse current runs from cathode to anode while the drive is low, so that power is positive
  // and adds to the forward branch's.
  function automatic real leak_average(input real amplitude, input real bias, input bit weighted);
    real sum, theta, vdiode;
    integer k;
    sum = 0.0;
    for (k = 0; k < steps; k = k + 1) begin
      theta = 2.0 * PI * (k + 0.5) / steps;
      vdiode = bias + amplitude * $cos(theta);
      if (weighted) sum = sum - amplitude * $cos(theta) * reverse_current(vdiode);
      else sum = sum + reverse_current(vdiode);
    end
    leak_average = sum / steps;
  endfunction

  // FORWARD BRANCH
  // With x = (Von - Vbias)/Vd. The paper's Eq. (9) is printed without its factor Vd, which the
  // integral of Eq. (8) gives.
  function automatic real forward_current(input real amplitude, input real bias);
    real x;
    x = (von - bias) / amplitude;
    if (x >= 1.0) forward_current = 0.0;
    else if (x <= -1.0) forward_current = (bias - von) / rd;
    else forward_current = amplitude / (PI * rd) * ($sqrt(1.0 - x * x) - x * $acos(x));
  endfunction

  function automatic real forward_power(input real amplitude, input real bias);
    real x;
    x = (von - bias) / amplitude;
    if (x >= 1.0) forward_power = 0.0;
    else if (x <= -1.0) forward_power = amplitude * amplitude / (2.0 * rd);
    else forward_power = amplitude * amplitude / (2.0 * PI * rd) * ($acos(x) - x * $sqrt(1.0 - x * x));
  endfunction

  // CHAIN
  function automatic real net_current(input real amplitude, input real bias);
    net_current = forward_current(amplitude, bias) - leak_average(amplitude, bias, 0);
  endfunction

  function automatic real pin_power(input real amplitude, input real bias);
    pin_power = 2.0 * stages * (forward_power(amplitude, bias) + leak_average(amplitude, bias, 1));
  endfunction

  // The coupling capacitor and the node capacitance divide the pin amplitude.
  function automatic real divider();
    divider = coupling / (coupling + node_cap);
  endfunction

  function automatic real input_capacitance();
    input_capacitance = stages * (coupling * node_cap / (coupling + node_cap) + bottom_cap);
  endfunction

  // Smallest node amplitude that delivers iload at vout, or -1 if none does. The reverse current
  // grows faster than the forward current at large amplitudes, so the net current is not
  // monotonic: the walk stops once it has fallen to half its peak below the load, or has stayed
  // negative for 0.5 V above turn-on. peak holds the highest net current met on the walk.
  real peak, peak_amplitude;

  function automatic real amplitude_for(input real vout, input real iload);
    real bias, low, high, net, middle;
    integer iteration;
    bias = -vout / (2.0 * stages);
    low = von - bias;
    if (low < 0.005) low = 0.005;
    high = low;
    peak = -1.0;
    peak_amplitude = high;
    net = net_current(high, bias);
    while (net < iload && high < von - bias + 4.0 && !(peak > 0.0 && net < 0.5 * peak)
           && !(peak <= 0.0 && high > von - bias + 0.5)) begin
      if (net > peak) begin
        peak = net;
        peak_amplitude = high;
      end
      low = high;
      high = high + 0.005;
      net = net_current(high, bias);
    end
    if (net > peak) begin
      peak = net;
      peak_amplitude = high;
    end
    if (net < iload) return -1.0;
    for (iteration = 0; iteration < 40; iteration = iteration + 1) begin
      middle = 0.5 * (low + high);
      if (net_current(middle, bias) < iload) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

endmodule



// FIELD DRIVE
// The chain behind the held L-network, driven from a source of given available power.
module field_drive;

  localparam real PI = 3.14159265358979;

  class_c multiplier();

  real source_ohm, cshunt, lseries, rcoil;

  task automatic load(input string path);
    multiplier.load(path);
    source_ohm = multiplier.keys.positive("source_ohm");
    cshunt = multiplier.keys.positive("cshunt_f");
    lseries = multiplier.keys.positive("lseries_h");
    rcoil = multiplier.keys.get("rcoil_ohm");
  endtask

  // Peak open-circuit voltage of the source for an available power in dBm.
  function automatic real source_peak(input real dbm);
    source_peak = $sqrt(8.0 * source_ohm * 1e-3 * $pow(10.0, dbm / 10.0));
  endfunction

  // Pin amplitude from the source through the network into a pin of admittance g + jb.
  function automatic real pin_amplitude(input real peak, input real g, input real b);
    real w, d, zr, zi, br, bi, m, yr, yi, nr, ni, qr, qi, vsrc;
    w = 2.0 * PI * multiplier.frequency;
    d = g * g + b * b;
    zr = g / d;
    zi = -b / d;
    br = rcoil + zr;
    bi = w * lseries + zi;
    m = br * br + bi * bi;
    yr = br / m;
    yi = -bi / m + w * cshunt;
    nr = 1.0 + source_ohm * yr;
    ni = source_ohm * yi;
    vsrc = peak / $sqrt(nr * nr + ni * ni);
    qr = g * br - b * bi;
    qi = g * bi + b * br;
    pin_amplitude = vsrc / $sqrt(qr * qr + qi * qi);
  endfunction

  // How far the network's pin voltage lies above the one that the diodes' conductance draws at
  // the node amplitude; the pin conductance is twice the diode power over the pin amplitude squared.
  function automatic real drive_mismatch(input real amplitude, input real bias, input real peak);
    real vpin, g;
    vpin = amplitude / multiplier.divider();
    g = 2.0 * multiplier.pin_power(amplitude, bias) / (vpin * vpin);
    drive_mismatch = pin_amplitude(peak, g, 2.0 * PI * multiplier.frequency
                                   * multiplier.input_capacitance()) - vpin;
  endfunction

  // Rail current at a rail voltage, from the node amplitude at which the two pin voltages agree.
  function automatic real field_current(input real rail, input real peak);
    real bias, low, high, middle;
    integer iteration;
    bias = -rail / (2.0 * multiplier.stages);
    low = 1e-4;
    high = low;
    while (drive_mismatch(high, bias, peak) > 0.0 && high < 5.0) begin
      low = high;
      high = high + 0.02;
    end
    for (iteration = 0; iteration < 30; iteration = iteration + 1) begin
      middle = 0.5 * (low + high);
      if (drive_mismatch(middle, bias, peak) > 0.0) low = middle;
      else high = middle;
    end
    field_current = multiplier.net_current(0.5 * (low + high), bias);
  endfunction

endmodule
