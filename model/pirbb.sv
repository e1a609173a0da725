// pirbb real-number model
`timescale 1ps/1fs

module pirbb #(
  parameter real STEP_PS = 5.0,
  parameter real SOURCE_OHMS = 50.0,
  parameter string PARAMS = "pirbb_params.txt"
) (
  input  real src_p,
  input  real src_n,
  input  real vcm,
  output real inp,
  output real inn,
  output real outp,
  output real outn
);

  localparam real PI = 3.14159265358979;
  localparam real STEP_S = STEP_PS * 1.0e-12;

  // block figures, from the parameter file
  real input_ohms, feedback_ohms, sum_farads;
  real core_gain, dominant_pole_hz, output_pole_hz, zero_hz, third_pole_hz, feedthrough_zero_hz;
  real cubic_per_v2, clip_high_v, clip_low_v;

  // state
  real sum_p, sum_n;
  real dominant, output_lag, third_lag;

  // step weights
  real leg_ohms, alpha, beta, sum_weight;
  real dominant_weight, output_weight, third_weight;
  real zero_ratio, feedthrough_ratio;
  bit ready = 0;

  function automatic real decay(input real hz);
    return 1.0 - $exp(-2.0 * PI * hz * STEP_S);
  endfunction

  function automatic real clip(input real v, input real low, input real high);
    return v > high ? high : (v < low ? low : v);
  endfunction

  // read the parameter file
  initial begin
    int fd, count, line;
    string text, name, extra;
    real value;
    bit [11:0] seen;

    seen = 0;
    line = 0;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "pirbb: cannot open parameter file %s", PARAMS);
    while ($fgets(text, fd) != 0) begin
      line = line + 1;
      count = $sscanf(text, "%s %f", name, value);
      if (count <= 0 || name.substr(0, 0) == "#") continue;
      if (count != 2 || $sscanf(text, "%s %f %s", name, value, extra) == 3)
        $fatal(1, "pirbb: %s line %0d is not 'name value'", PARAMS, line);
      if (name == "input_ohms") begin input_ohms = value; seen[0] = 1; end
      else if (name == "feedback_ohms") begin feedback_ohms = value; seen[1] = 1; end
      else if (name == "sum_farads") begin sum_farads = value; seen[2] = 1; end
      else if (name == "core_gain") begin core_gain = value; seen[3] = 1; end
      else if (name == "dominant_pole_hz") begin dominant_pole_hz = value; seen[4] = 1; end
      else if (name == "output_pole_hz") begin output_pole_hz = value; seen[5] = 1; end
      else if (name == "zero_hz") begin zero_hz = value; seen[6] = 1; end
      else if (name == "third_pole_hz") begin third_pole_hz = value; seen[7] = 1; end
      else if (name == "feedthrough_zero_hz") begin feedthrough_zero_hz = value; seen[8] = 1; end
      else if (name == "cubic_per_v2") begin cubic_per_v2 = value; seen[9] = 1; end
      else if (name == "clip_high_v") begin clip_high_v = value; seen[10] = 1; end
      else if (name == "clip_low_v") begin clip_low_v = value; seen[11] = 1; end
      else $fatal(1, "pirbb: %s line %0d names unknown parameter %s", PARAMS, line, name);
    end
    $fclose(fd);
    if (seen != 12'hfff) $fatal(1, "pirbb: %s lacks parameters (found mask %03h of fff)", PARAMS, seen);
    if (!(input_ohms > 0 && feedback_ohms > 0 && sum_farads >= 0 && core_gain > 0 && dominant_pole_hz > 0
          && output_pole_hz > 0 && zero_hz > 0 && third_pole_hz > 0 && feedthrough_zero_hz > 0
          && clip_high_v > 0 && clip_low_v < 0))
      $fatal(1, "pirbb: %s holds a value out of range", PARAMS);

    // feedback network seen from each summing node
    leg_ohms = SOURCE_OHMS + input_ohms;
    alpha = feedback_ohms / (leg_ohms + feedback_ohms);
    beta = leg_ohms / (leg_ohms + feedback_ohms);
    sum_weight = 1.0 - $exp(-STEP_S / (sum_farads * leg_ohms * feedback_ohms / (leg_ohms + feedback_ohms) + 1.0e-30));

    // core sections
    dominant_weight = decay(dominant_pole_hz);
    output_weight = decay(output_pole_hz);
    third_weight = decay(third_pole_hz);
    zero_ratio = output_pole_hz / zero_hz;
    feedthrough_ratio = third_pole_hz / feedthrough_zero_hz;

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
    real with_zero, linear, vod;

    // summing nodes: input leg, feedback resistor and their capacitance
    sum_p = sum_p + (alpha * src_p + beta * outp - sum_p) * sum_weight;
    sum_n = sum_n + (alpha * src_n + beta * outn - sum_n) * sum_weight;
    inp = src_p - SOURCE_OHMS * (src_p - sum_p) / leg_ohms;
    inn = src_n - SOURCE_OHMS * (src_n - sum_n) / leg_ohms;

    // open-loop core: dominant pole, output pole with the compensation zero,
    // third pole with the feedthrough zero
    dominant = dominant + (core_gain * (sum_p - sum_n) - dominant) * dominant_weight;
    output_lag = output_lag + (dominant - output_lag) * output_weight;
    with_zero = zero_ratio * dominant + (1.0 - zero_ratio) * output_lag;
    third_lag = third_lag + (with_zero - third_lag) * third_weight;
    linear = -feedthrough_ratio * with_zero + (1.0 + feedthrough_ratio) * third_lag;

    // inverting output stage: cubic, then clipping
    vod = -linear;
    vod = clip(vod + cubic_per_v2 * vod * vod * vod, clip_low_v, clip_high_v);
    outp = vcm + vod / 2.0;
    outn = vcm - vod / 2.0;
  end

endmodule
