// pirbb real-number model
`timescale 1ps/1fs

module pirbb #(
  parameter real STEP_PS = 5.0,
  parameter real SOURCE_OHMS = 50.0,
  parameter string PARAMS = "pirbb_params.txt"
) (
  input  real  src_p,
  input  real  src_n,
  input  real  vcm,
  input  logic gsel,
  output real  inp,
  output real  inn,
  output real  outp,
  output real  outn
);

  localparam real PI = 3.14159265358979;
  localparam real STEP_S = STEP_PS * 1.0e-12;

  typedef enum {ANY, POSITIVE, NOT_NEGATIVE, NEGATIVE} sign_t;

  // parameter file as read
  string names[$];
  real values[$];
  int lines[$];
  bit used[$];

  // block figures, index 0 for 12 dB (gsel low) and 1 for 18 dB (gsel high)
  real input_ohms;
  real feedback_ohms[2], sum_farads[2];
  real core_gain[2], dominant_pole_hz[2], output_pole_hz[2], zero_hz[2], third_pole_hz[2], feedthrough_zero_hz[2];
  real cubic_per_v2, clip_high_v, clip_low_v;

  // state
  real sum_p, sum_n;
  real dominant, output_lag, third_lag;

  // step weights of each setting
  real leg_ohms;
  real alpha[2], beta[2], sum_weight[2];
  real dominant_weight[2], output_weight[2], third_weight[2];
  real zero_ratio[2], feedthrough_ratio[2];
  bit ready = 0;

  function automatic real decay(input real hz);
    return 1.0 - $exp(-2.0 * PI * hz * STEP_S);
  endfunction

  function automatic real clip(input real v, input real low, input real high);
    return v > high ? high : (v < low ? low : v);
  endfunction

  function automatic string setting_suffix(input int setting);
    return setting == 0 ? "_12db" : "_18db";
  endfunction

  // Look up a named value, stop if it is absent or has the wrong sign
  function automatic real named(input string name, input sign_t sign = ANY);
    foreach (names[k]) if (names[k] == name) begin
      used[k] = 1;
      if ((sign == POSITIVE && !(values[k] > 0.0)) || (sign == NOT_NEGATIVE && !(values[k] >= 0.0))
          || (sign == NEGATIVE && !(values[k] < 0.0)))
        $fatal(1, "pirbb: %s line %0d: %s is out of range", PARAMS, lines[k], name);
      return values[k];
    end
    $fatal(1, "pirbb: %s lacks parameter %s", PARAMS, name);
    return 0.0;
  endfunction

  initial begin
    int fd, count, line;
    string text, name, extra;
    real value;

    // read the parameter file
    line = 0;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "pirbb: cannot open parameter file %s", PARAMS);
    while ($fgets(text, fd) != 0) begin
      line = line + 1;
      count = $sscanf(text, "%s %f", name, value);
      if (count <= 0 || name.substr(0, 0) == "#") continue;
      if (count != 2 || $sscanf(text, "%s %f %s", name, value, extra) == 3)
        $fatal(1, "pirbb: %s line %0d is not 'name value'", PARAMS, line);
      foreach (names[k]) if (names[k] == name)
        $fatal(1, "pirbb: %s line %0d repeats parameter %s", PARAMS, line, name);
      names.push_back(name);
      values.push_back(value);
      lines.push_back(line);
      used.push_back(0);
    end
    $fclose(fd);

    // take the figures by name
    input_ohms = named("input_ohms", POSITIVE);
    for (int setting = 0; setting < 2; setting++) begin
      feedback_ohms[setting] = named({"feedback_ohms", setting_suffix(setting)}, POSITIVE);
      sum_farads[setting] = named({"sum_farads", setting_suffix(setting)}, NOT_NEGATIVE);
      core_gain[setting] = named({"core_gain", setting_suffix(setting)}, POSITIVE);
      dominant_pole_hz[setting] = named({"dominant_pole_hz", setting_suffix(setting)}, POSITIVE);
      output_pole_hz[setting] = named({"output_pole_hz", setting_suffix(setting)}, POSITIVE);
      zero_hz[setting] = named({"zero_hz", setting_suffix(setting)}, POSITIVE);
      third_pole_hz[setting] = named({"third_pole_hz", setting_suffix(setting)}, POSITIVE);
      feedthrough_zero_hz[setting] = named({"feedthrough_zero_hz", setting_suffix(setting)}, POSITIVE);
    end
    cubic_per_v2 = named("cubic_per_v2");
    clip_high_v = named("clip_high_v", POSITIVE);
    clip_low_v = named("clip_low_v", NEGATIVE);
    foreach (names[k]) if (!used[k])
      $fatal(1, "pirbb: %s line %0d names unknown parameter %s", PARAMS, lines[k], names[k]);

    // feedback network seen from each summing node
    leg_ohms = SOURCE_OHMS + input_ohms;
    for (int setting = 0; setting < 2; setting++) begin
      alpha[setting] = feedback_ohms[setting] / (leg_ohms + feedback_ohms[setting]);
      beta[setting] = leg_ohms / (leg_ohms + feedback_ohms[setting]);
      sum_weight[setting] = 1.0 - $exp(-STEP_S / (sum_farads[setting] * leg_ohms * feedback_ohms[setting]
                                                   / (leg_ohms + feedback_ohms[setting]) + 1.0e-30));
    end

    // core sections
    for (int setting = 0; setting < 2; setting++) begin
      dominant_weight[setting] = decay(dominant_pole_hz[setting]);
      output_weight[setting] = decay(output_pole_hz[setting]);
      third_weight[setting] = decay(third_pole_hz[setting]);
      zero_ratio[setting] = output_pole_hz[setting] / zero_hz[setting];
      feedthrough_ratio[setting] = third_pole_hz[setting] / feedthrough_zero_hz[setting];
    end

    sum_p = vcm;
    sum_n = vcm;
    dominant = 0.0;
    output_lag = 0.0;
    third_lag = 0.0;
    outp = vcm;
    outn = vcm;
    inp = vcm;
    inn = vcm;
    ready = 1;
  end

  // one fixed step of the closed loop
  always #(STEP_PS) if (ready) begin
    bit s;
    real with_zero, linear, vod;

    // Stop on an open or unknown gsel, which Icarus would otherwise read as 12 dB
    if ($isunknown(gsel)) $fatal(1, "pirbb: gsel is %b at %0t", gsel, $time);
    s = gsel;

    // summing nodes: input leg, feedback resistor and their capacitance
    sum_p = sum_p + (alpha[s] * src_p + beta[s] * outp - sum_p) * sum_weight[s];
    sum_n = sum_n + (alpha[s] * src_n + beta[s] * outn - sum_n) * sum_weight[s];
    inp = src_p - SOURCE_OHMS * (src_p - sum_p) / leg_ohms;
    inn = src_n - SOURCE_OHMS * (src_n - sum_n) / leg_ohms;

    // open-loop core: dominant pole, output pole with the compensation zero,
    // third pole with the feedthrough zero
    dominant = dominant + (core_gain[s] * (sum_p - sum_n) - dominant) * dominant_weight[s];
    output_lag = output_lag + (dominant - output_lag) * output_weight[s];
    with_zero = zero_ratio[s] * dominant + (1.0 - zero_ratio[s]) * output_lag;
    third_lag = third_lag + (with_zero - third_lag) * third_weight[s];
    linear = -feedthrough_ratio[s] * with_zero + (1.0 + feedthrough_ratio[s]) * third_lag;

    // inverting output stage: cubic, then clipping
    vod = -linear;
    vod = clip(vod + cubic_per_v2 * vod * vod * vod, clip_low_v, clip_high_v);
    outp = vcm + vod / 2.0;
    outn = vcm - vod / 2.0;
  end

endmodule
