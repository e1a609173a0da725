// pirbb model step testbench
`timescale 1ps/1fs

module pirbb_step_tb #(
  parameter real STEP_PS = 5.0,
  parameter real SOURCE_OHMS = 50.0,
  parameter real EDGE_PS = 100.0,
  parameter real STEP_V = 0.02,
  parameter real START_NS = 10.0,
  parameter real RECORD_NS = 1000.0,
  parameter real VCM = 0.65
);

  real src_p, src_n, vcm, inp, inn, outp, outn;
  logic gsel;
  int fd;

  pirbb #(.STEP_PS(STEP_PS), .SOURCE_OHMS(SOURCE_OHMS)) dut (
    .src_p(src_p), .src_n(src_n), .vcm(vcm), .gsel(gsel),
    .inp(inp), .inn(inn), .outp(outp), .outn(outn)
  );

  // gain setting, and an optional change of it during the record
  initial begin
    int level;
    real flip_ns;

    if (!$value$plusargs("gsel=%d", level) || (level != 0 && level != 1))
      $fatal(1, "pirbb_step_tb: give +gsel=0 (12 dB) or +gsel=1 (18 dB)");
    gsel = level[0];
    if ($value$plusargs("flip_ns=%f", flip_ns)) begin
      if (flip_ns < 0.0) $fatal(1, "pirbb_step_tb: +flip_ns=%g is negative", flip_ns);
      #(flip_ns * 1000.0 + 1.0);
      gsel = ~gsel;
    end
  end

  // drive 1 ps after the model's updates, so that no simulator sees a race
  initial begin
    real t_ps, ramp;
    longint n;

    vcm = VCM;
    src_p = VCM;
    src_n = VCM;
    fd = $fopen("step.txt", "w");
    if (fd == 0) $fatal(1, "pirbb_step_tb: cannot write step.txt");
    $fdisplay(fd, "# time_s input_v output_v (differential, at the pins and outputs)");
    #1;
    for (n = 0; n * STEP_PS < (START_NS + RECORD_NS) * 1000.0; n++) begin
      t_ps = n * STEP_PS - START_NS * 1000.0;
      ramp = t_ps <= 0.0 ? 0.0 : (t_ps >= EDGE_PS ? 1.0 : t_ps / EDGE_PS);
      src_p = VCM + STEP_V * ramp / 2.0;
      src_n = VCM - STEP_V * ramp / 2.0;
      $fdisplay(fd, "%.6e %.12e %.12e", n * STEP_PS * 1.0e-12, inp - inn, outp - outn);
      #(STEP_PS);
    end
    $fclose(fd);
    $display("pirbb_step_tb: wrote step.txt, step %.3g ps, edge %.3g ps, source %.3g Ohm, gsel %b at the end",
             STEP_PS, EDGE_PS, SOURCE_OHMS, gsel);
    $finish;
  end

endmodule
