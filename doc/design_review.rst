Design review
=============

The plan of pirbb was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and with small nodal models, and ran no circuit simulation. The plan was fixed afterwards. A second review of the fixed plan followed, again by reading alone, and its cases are entered below as S1 to S3. Every number in the failing-case column is the reviewers' estimate, and the last column names the test or run in this project that now covers the case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 26 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A long M8 in weak inversion needs W/L near 1000 and puts 7 to 16 pF on o1, so p3 = 1/(Rz C1) falls to about 20 MHz and the phase margin and bandwidth fail.
     - blocks phase margin and bandwidth
     - L8 = L10 = 0.3 um, 16 fingers of 5 um, gate capacitance about 190 fF (under Cc/4), counted in C1.
     - ``make sizing`` prints W8, L8 and M8's capacitance at ss_cold and ff_cold and its test asserts p3 of at least 4 fc (4.85 at ff_cold). loop at ff_cold gives 69.1 deg, ac at ss_hot 55.1 MHz.
   * - R2
     - With M10 at M6's inversion level the replica stack leaves M9 about 20 mV against the 80 mV it needs at ss_cold.
     - blocks replica_headroom
     - M6 near weak inversion, M10 at a fixed inversion level, M9 in weak inversion, drift of Rz gm6 budgeted at 10 percent, a reviewed fallback (M8 on the output side).
     - headroom at ss_cold gives -41.5 mV, on the pending list after three recorded attempts. ``make sizing`` prints Rz gm6/(1 + CL/Cc) at the four corners (13.7 percent drift). The slow-and-cold crossing is the ss_cold corner of every run.
   * - R3
     - A loop of the wrong sign can sit at its balanced point, and .ac then shows a plausible gain, bandwidth and phase margin.
     - an unstable loop passes
     - loop and cmloop refuse a return ratio that is not positive at the lowest frequency, and unwrap the phase from there. The step bench moves the input common mode too, so it leaves any balanced point.
     - tests/test_loopgain.py runs known loops of both signs, half the gain and missing or garbled data. The faults cmfb_sign and cmfb_sign_cmloop.
   * - R4
     - cmfb_sign written as outp and outn swapped at the symmetric sense changes nothing, so the fault goes uncaught.
     - blocks the faults check
     - The slip is the error-pair gates swapped (sense and vcm).
     - ``signoff run`` plants it alone. It fails spec:function (the outputs latch) and spec:cmfb_phase_margin (no margin, negative return ratio).
   * - R5
     - The common-mode loop has a feedback factor of 1 against 0.19, so with a 50/50 load split its crossover equals the differential one and its margin is 35 to 50 deg.
     - threatens cmfb_phase_margin
     - The CMFB loads carry a quarter of the load current, the error pair is degenerated, the vcmfb pole sits above 300 MHz, the CMFB loads have L = 0.5 um. The probe was moved by S1.
     - cmloop at every corner prints its crossover, 12.6 to 20.4 MHz against 44 to 81 MHz for the differential loop, and a margin of 68.5 deg or more.
   * - R6
     - Output-stage distortion at 6 MHz is suppressed only by abs(1 + T(6 MHz)), so the plan's HD3 was about 10 dB optimistic.
     - binding HD3 margin
     - HD3 budgeted at the third harmonic, fc of at least 40 MHz at ss_hot.
     - hd3 at the four corners (-74.8 dBc worst, ss_hot). loop prints abs(T) at 6 MHz (7.3 at ss_hot) and fc (44 MHz at ss_hot).
   * - R7
     - A1 of 54 dB from a 1.2 um input pair adds 1.9 pF at the input and costs phase margin at ff_cold.
     - gain and phase-margin margins
     - T0 of at least 40 at ss_hot, gain from long PMOS loads, the input capacitance in the fbnet pole budget.
     - The input pair is 0.8 um long, not 0.5 um, because 0.5 um gave T0 = 38 at ss_hot. loop gives T0 = 42.6 (32.6 dB) at ss_hot and 69.1 deg at ff_cold, ac 11.806 dB at ss_hot.
   * - R8
     - The headroom figure reads device names, which extraction renumbers.
     - could void replica_headroom
     - The headroom bench includes the rzbias file itself.
     - headroom runs under ``signoff run`` without --schematic. The check after the core is drawn is pending with the layout.
   * - R9
     - short_feedback fails no model item, because the model is fitted again to the faulty circuit.
     - model half of the faults requirement
     - short_feedback fails spec:gain, and a second entry runs the model bench on the copy.
     - short_feedback in signoff/pirbb.toml fails spec:gain (9.3 dB). The model entry is pending with the model.
   * - S1
     - Breaking only the pirbb_cmfb input leaves the positive common-mode path through fbnet and the tail closed, so a correct CMFB reads a negative return ratio and the swapped one passes.
     - sign test inverted
     - The common-mode probe sits at the core outputs, ahead of both pirbb_cmfb and fbnet, and the sign rule is kept.
     - cmloop and loop share the probe rig in benches/loop_rig.inc. cmfb_sign_cmloop reads no margin.
   * - S2
     - At ss_cold the outputs may stay at ground after the supply ramp if the starved tail sinks less than the fixed loads supply, and a bench that watches only vgz passes.
     - start-up
     - settle_us is the later of vgz and both outputs settling within 1 percent, from every node at ground. The fixed-load bias leg carries a replica of the input pair, so the fixed loads shrink with the starved tail.
     - startup (1.02 us worst) and the project's row startup_tail_margin, tail over fixed-load current at 0.52 V input, at least 1.2 (1.386 worst).
   * - S3
     - The stage-1 loads have the least headroom at fast process, 85 C and 1.08 V, where no run was planned.
     - gain at an unrun crossing
     - ``make sizing`` budgets VSG6 against the loads' vdss there (132 mV least margin), and the loads run at gm/ID of about 10.
     - The project's rows gain, bandwidth and phase margin at fast process, 85 C and 1.08 V (11.786 dB, 79.9 MHz, 74.2 deg), and ``make crossings``.
