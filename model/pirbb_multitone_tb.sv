// pirbb model multitone testbench
`timescale 1ps/1fs

module pirbb_multitone_tb #(
  parameter real STEP_PS = 5.0,
  parameter real SOURCE_OHMS = 50.0,
  parameter real VCM = 0.65,
  parameter string TONES = "tones.txt",
  parameter string OUTPUT = "multitone.txt"
);

  localparam real PI = 3.14159265358979;

  real src_p, src_n, vcm, inp, inn, outp, outn;

  // 12 dB setting
  pirbb #(.STEP_PS(STEP_PS), .SOURCE_OHMS(SOURCE_OHMS)) dut (
    .src_p(src_p), .src_n(src_n), .vcm(vcm), .gsel(1'b0),
    .inp(inp), .inn(inn), .outp(outp), .outn(outn)
  );

  longint settle_steps, record_steps, sample_steps;
  longint cycles[$];
  real amplitude[$], phase[$];

  // read the run lengths and the tone file
  initial begin
    int fd, line, count;
    longint tone_cycles;
    real tone_amplitude, tone_phase;
    string text, word, extra;

    if (!$value$plusargs("settle_steps=%d", settle_steps)) $fatal(1, "pirbb_multitone_tb: no +settle_steps");
    if (!$value$plusargs("record_steps=%d", record_steps)) $fatal(1, "pirbb_multitone_tb: no +record_steps");
    if (!$value$plusargs("sample_steps=%d", sample_steps)) $fatal(1, "pirbb_multitone_tb: no +sample_steps");
    if (settle_steps < 0 || record_steps <= 0 || sample_steps <= 0 || record_steps % sample_steps != 0)
      $fatal(1, "pirbb_multitone_tb: run lengths %0d, %0d, %0d do not fit", settle_steps, record_steps, sample_steps);

    fd = $fopen(TONES, "r");
    if (fd == 0) $fatal(1, "pirbb_multitone_tb: cannot open tone file %s", TONES);
    line = 0;
    while ($fgets(text, fd) != 0) begin
      line = line + 1;
      if ($sscanf(text, "%s", word) <= 0 || word.substr(0, 0) == "#") continue;

      // A line that ends early gives -1 in Verilator rather than the count,
      // so only an exact count of three is taken as a tone.
      count = $sscanf(text, "%d %f %f", tone_cycles, tone_amplitude, tone_phase);
      if (count != 3 || $sscanf(text, "%d %f %f %s", tone_cycles, tone_amplitude, tone_phase, extra) == 4)
        $fatal(1, "pirbb_multitone_tb: %s line %0d is not 'cycles amplitude phase'", TONES, line);
      if (tone_cycles <= 0 || 2 * tone_cycles >= record_steps || tone_amplitude <= 0.0)
        $fatal(1, "pirbb_multitone_tb: %s line %0d holds a tone out of range", TONES, line);
      cycles.push_back(tone_cycles);
      amplitude.push_back(tone_amplitude);
      phase.push_back(tone_phase);
    end
    $fclose(fd);
    if (cycles.size() == 0) $fatal(1, "pirbb_multitone_tb: %s holds no tone", TONES);
  end

  // drive 1 ps after the model's updates, so that no simulator sees a race
  initial begin
    int fd;
    longint n, samples;
    real drive;

    vcm = VCM;
    src_p = VCM;
    src_n = VCM;
    #1;
    fd = $fopen(OUTPUT, "w");
    if (fd == 0) $fatal(1, "pirbb_multitone_tb: cannot write %s", OUTPUT);
    $fdisplay(fd, "# differential output every %0d steps of %.6g ps", sample_steps, STEP_PS);
    $display("pirbb_multitone_tb: %0d tones, settling %0d steps, recording %0d steps", cycles.size(), settle_steps, record_steps);

    // Each tone phase is taken modulo the record in integers, so that it stays
    // exact over tens of millions of steps.
    samples = 0;
    for (n = 0; n < settle_steps + record_steps; n++) begin
      drive = 0.0;
      foreach (cycles[k])
        drive = drive + amplitude[k] * $sin(2.0 * PI * ((cycles[k] * n) % record_steps) / record_steps + phase[k]);
      src_p = VCM + drive / 2.0;
      src_n = VCM - drive / 2.0;
      if (n >= settle_steps && (n - settle_steps) % sample_steps == 0) begin
        $fdisplay(fd, "%.12e", outp - outn);
        samples++;
      end
      #(STEP_PS);
    end
    $fclose(fd);
    $display("pirbb_multitone_tb: wrote %0d samples to %s, step %.6g ps", samples, OUTPUT, STEP_PS);
    $finish;
  end

endmodule
