Design review
=============

The plan of pirbb was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and with small nodal models, and ran no circuit simulation. The plan was fixed afterwards. A second review of the fixed plan followed, again by reading alone, and its cases are entered below as S1 to S3. The measurements of the first cut, taken from its sign-off logs and short extra runs, are entered as V1 to V4. The replica bias was then rebuilt. Its first proposal was reviewed the same way, this time with simulations of a standalone replica stack, and its cases are entered as C1 to C4. The replica as built had a review of its own, again with a standalone replica stack of the reviewer's own, and its one case is F1. Every number in the failing-case column is the reviewers' estimate or the measurement of the first cut, and the last column names the test or run in this project that now covers the case. Figures in that column come from the last ``signoff run`` of signoff/pirbb.toml, on the extracted core where a bench instantiates pirbb_core and on the schematic otherwise.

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
     - L8 = L10 = 0.25 um, now 28 fingers of 5 um with the well forward-biased from vgz, gate capacitance 214 fF at ff_cold (under Cc/4 at that corner's capacitor, F1), counted in C1.
     - ``make sizing`` prints W8, L8 and M8's capacitance at ss_cold and ff_cold, and its tests assert p3 of at least 4 fc (4.25 at ff_cold) and M8 under Cc/4 at every corner. loop at ff_cold gives 67.8 deg, ac at ss_hot 58.8 MHz.
   * - R2
     - With M10 at M6's inversion level the replica stack leaves M9 about 20 mV against the 80 mV it needs at ss_cold.
     - blocks replica_headroom
     - M6 near weak inversion, M10 at a fixed inversion level, M9 in weak inversion, drift of Rz gm6 budgeted at 10 percent, a reviewed fallback (M8 on the output side).
     - headroom at ss_cold gave -41.5 mV with the first cut and gives 40.5 mV with the rebuilt replica (C1, C2, F1). ``make sizing`` prints Rz gm6/(1 + CL/Cc) at the four corners (12.2 percent estimated drift, 9.4 percent in the zero bench). The slow-and-cold crossing is the ss_cold corner of every run.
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
     - cmloop at every corner prints its crossover, 12.6 to 20.6 MHz against 44 to 81 MHz for the differential loop, and a margin of 68.0 deg or more.
   * - R6
     - Output-stage distortion at 6 MHz is suppressed only by abs(1 + T(6 MHz)), so the plan's HD3 was about 10 dB optimistic.
     - binding HD3 margin
     - HD3 budgeted at the third harmonic, fc of at least 40 MHz at ss_hot.
     - hd3 at the four corners (-74.3 dBc worst, ss_hot). loop prints abs(T) at 6 MHz (7.2 at ss_hot) and fc (44 MHz at ss_hot).
   * - R7
     - A1 of 54 dB from a 1.2 um input pair adds 1.9 pF at the input and costs phase margin at ff_cold.
     - gain and phase-margin margins
     - T0 of at least 40 at ss_hot, gain from long PMOS loads, the input capacitance in the fbnet pole budget.
     - The input pair is 0.8 um long, not 0.5 um, because 0.5 um gave T0 = 38 at ss_hot. loop gives T0 = 41.2 (32.3 dB) at ss_hot and 70.2 deg at ff_cold, ac 11.799 dB at ss_hot.
   * - R8
     - The headroom figure reads device names, which extraction renumbers.
     - could void replica_headroom
     - The headroom bench includes the rzbias file itself.
     - headroom runs under ``signoff run`` without --schematic, with the core drawn, and reads the rzbias schematic by name.
   * - R9
     - short_feedback fails no model item, because the model is fitted again to the faulty circuit.
     - model half of the faults requirement
     - short_feedback fails spec:gain, and a second entry runs the model bench on the copy.
     - Once the feedback network was drawn, short_feedback became wrong_12db_tap (S4 on f8, patched in the schematic and the layout), because the drawn resistor row cannot hold a tap after three units. wrong_12db_tap fails spec:gain, and wrong_12db_tap_model fails the project's row model_gain in the last sign-off run.
   * - S1
     - Breaking only the pirbb_cmfb input leaves the positive common-mode path through fbnet and the tail closed, so a correct CMFB reads a negative return ratio and the swapped one passes.
     - sign test inverted
     - The common-mode probe sits at the core outputs, ahead of both pirbb_cmfb and fbnet, and the sign rule is kept.
     - cmloop and loop share the probe rig in benches/loop_rig.inc. cmfb_sign_cmloop reads no margin.
   * - S2
     - At ss_cold the outputs may stay at ground after the supply ramp if the starved tail sinks less than the fixed loads supply, and a bench that watches only vgz passes.
     - start-up
     - settle_us is the later of vgz and both outputs settling within 1 percent, from every node at ground. The fixed-load bias leg carries a replica of the input pair, so the fixed loads shrink with the starved tail.
     - startup (2.59 us worst) and the project's row startup_tail_margin, tail over fixed-load current at 0.52 V input, at least 1.2 (1.385 worst).
   * - S3
     - The stage-1 loads have the least headroom at fast process, 85 C and 1.08 V, where no run was planned.
     - gain at an unrun crossing
     - ``make sizing`` budgets VSG6 against the loads' vdss there (132 mV least margin), and the loads run at gm/ID of about 10.
     - The project's rows gain, bandwidth and phase margin at fast process, 85 C and 1.08 V (11.779 dB, 78.4 MHz, 74.7 deg), and ``make crossings``.
   * - C1
     - The proposed replica's weak-inversion sinks change their current by 68 percent from VDS 0.12 to 0.7 V, so I10 follows vgz and Rz gm6 spreads by a factor of 2.9.
     - blocks zero_placement
     - An output-stage replica (M6r over M7r) is compared with the output common mode, and the error amplifier drives M9 until vb equals the o1 level. M11 at M6's density then carries I6 times 8/60, and M9 only has to stay saturated.
     - zero (0.963 to 1.053 over the corners) and zero_placement_mismatch (2.60 percent), rzloop (84.0 deg or more), startup (2.6 us or less).
   * - C2
     - With correct currents the proposed forward bias of about 0.3 V leaves under 20 mV at slow and cold with bcs passives, and it follows the resistor corner and the supply.
     - blocks replica_headroom_margin
     - The wells of M8 and M10 are fed from vgz, so the forward bias is VSG10 (0.44 V at ss_cold) whatever the resistor corner. M9 runs at 0.46 uA/um.
     - headroom gives 40.5 mV at ss_cold, 29.6 mV at fast process, 85 C and 1.08 V, 35.4 mV in the least mismatch sample, and ``make crossings`` 40.4 mV with bcs passives.
   * - C3
     - A well shared by M8p, M8n and M10 carries one side's overload, with o1 at vdd, to the other side and to the replica.
     - overload recovery
     - Each well has its own 85 kOhm feed from vgz.
     - The overload bench and its row overload_recovery: eight times the full-scale input for 1 us, released, with the output back within 6 mV and vgz within 1 percent after 200 ns at most (ss_cold). A one-off run with o1p held at vdd gave 0.2 to 3.1 uA into vgz.
   * - C4
     - L8 = L10 = 0.2 um widens the temperature spread of Rz gm6 beyond the window.
     - tracking margin
     - L8 = L10 is not 0.2 um. It is 0.25 um since F1, where the zero bench still keeps the drift at 9.4 percent.
     - zero at the corners (0.963 to 1.053).
   * - F1
     - At ff_cold cap_cmim is 10 percent low, so Cc/4 is 226 fF, while M8 (20 fingers of 5 um x 0.3 um) has 230 fF of gate. The sizing rule compared against a fixed 250 fF.
     - R1 missed by 2 percent at a locked corner
     - The Cc/4 limit is taken at the capacitor corner of each process corner, and M8 and M10 are 0.25 um long, which fits 11 M10 and 28 M8 fingers (214 fF at ff_cold).
     - tests/test_sizing.py checks the limit at each corner and that 230 fF fails against the ff_cold capacitor. headroom 40.5 mV at ss_cold, zero 0.963 to 1.053, rzloop 84.0 deg at ff_cold.
   * - V1
     - replica_headroom read -41.5 mV at ss_cold and +1.8 mV at ss_hot, and 20 mismatch samples at ss_hot ran from -4.0 to +7.4 mV.
     - blocks replica_headroom
     - The replica was rebuilt (C1, C2, F1): wells of M8 and M10 forward-biased from vgz, and the stack current set by a loop, so M9 only has to stay saturated.
     - headroom gives 40.5 mV at ss_cold and 124.3 mV at ss_hot, and the row replica_headroom_mismatch gives 35.4 mV for the least of 20 samples at ss_cold and ss_hot.
   * - V2
     - Rz gm6 read 2.60 at tt and 4.86 at ss_cold, because M9 was in triode there and the replica current fell.
     - zero far below the output pole at ss_cold
     - The stack current is I6 times 8/60 by the replica loop, and M9 keeps 40.5 mV of headroom.
     - the row zero_placement, 0.963 to 1.053 over the corners.
   * - V3
     - Rz gm6 spread with a sigma of 4.2 percent over 20 mismatch samples at tt, because M10 was one finger and M11 two.
     - poor matching of the replica
     - M11 has 8 fingers, M10 11, M6r 16 and M7r 8.
     - the row zero_placement_mismatch, 2.60 percent over 20 samples at tt.
   * - V4
     - vgz = vdd - VSG6 - VSG8 whatever the replica looks like, so every DC path from vgz to ground had only 54 mV at ss_cold.
     - no replica of the first-cut kind can fit
     - VSG8 and VSG10 are lowered by forward-biasing the wells of M8 and M10 from vgz (0.44 V of forward bias at ss_cold) and by a lower current density in M10.
     - headroom at the four corners and ``make crossings`` (40.4 mV with slow MOS and bcs passives, 29.6 mV at fast process, 85 C and 1.08 V).

Second gain setting
-------------------

The plan of the 18 dB setting was reviewed before design work by one reviewer who had no part in it, by reading and hand calculation, and its cases are G1 to G4. The changes that the build made to that plan (the switch wells on the summing nodes, the longer sinks and loads, the CMFB half tails and the skewed drivers as drawn) went to a fresh reviewer with only the specification and the changed part of the plan, again by hand calculation, and its cases are N1 to N4. Figures in the last column come from the last ``signoff run`` of signoff/pirbb.toml, on the extracted core and feedback network, unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 26 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - With one inverter S4's gate is the gsel pin. At ss_cold a low of 0.3 vdd leaves S4 about 0.33 V of VSG and opens the 12 dB loop, and a floating pin at mid-rail turns both switches off.
     - breaks the 12 dB gain row and the port's definition
     - Every switch gate is driven from the IP's rails: two inverters from the pin, then the drivers of g4 and g8. Sin's gate is on vss.
     - rows gain_gsel_low (11.85 to 11.94 dB at 0.3 vdd) and gain_gsel_high (17.81 to 17.93 dB at 0.7 vdd) at every corner. The gsel_sweep bench sweeps gsel in 1 mV steps from 0.2 to 0.8 V, and its rows hold the gain between 3.8 and 8.3 (3.92 to 7.88 in the last run). The mid-rail run is recorded in the design notes.
   * - G2
     - With beta = 1050/9050 and the built A0, T0 is about 23 at ss_hot and the 18 dB gain about 17.69 dB against a window from 17.76 dB.
     - fails the 18 dB gain row
     - The input pair limits the first stage (gm/gds of 18.6 at its VDS), so the sinks M7, M7d and M7r went to L = 3 um, the fixed loads to 2 um and the CMFB sense to 170 kOhm, all at the same current. T0 at 18 dB and ss_hot is 31.4 dB (37) on the schematic. Rf is not centred above eight units.
     - gain_18db, 17.814 dB at ss_hot (17.81 to 17.93 dB), and loop at 18 dB, which prints T0. The attempts are in the design notes.
   * - G3
     - PMOS switches of 120 to 190 um put 0.36 to 0.57 pF on a summing node that already carries 0.55 pF, and the 12 dB margin at ff_cold falls to 54 to 61 deg.
     - threatens phase_margin at 12 dB
     - The switch wells sit on the summing node, which halves the width for 100 Ohm (Sin 128 um) and keeps the junctions off the node. No lead capacitor was needed.
     - phase_margin at ff_cold on the drawn network, 60.35 deg, and 59.7 deg in a one-off run with 40 fF more on each summing node for the switch well's junction, which Magic does not extract. signoff/pirbb_fbnet.toml, whose extraction puts 76 fF of wiring on each summing node.
   * - G4
     - With plain complementary gates both switches are off while gsel crosses, for about 2 ns at a 5 ns edge, and the output moves by about 0.3 V or rails at a 20 ns edge.
     - glitch or rail at a gain change
     - Skewed drivers: a 1/0.13 um NMOS turns a switch on and a 0.15/2 um PMOS turns it off over several ns. The two buffer inverters make the gate edges sharp whatever gsel's edge, so plain drivers showed no glitch on the schematic, and the overlap of the two gates is measured as well.
     - gain_change (71 to 77.5 ns), gain_change_excursion (at most 150.9 mV, the difference of the envelopes at a step down) and gain_change_overlap (1.20 ns at least, switch_overlap bench). The fault plain_drivers gives an overlap of -0.84 to -1.43 ns and fails that row.
   * - N1
     - A gsel held where the drivers' inputs are equal turns both switches on. Taken as 4 kOhm in parallel with 8 kOhm, that is a gain of 8/3 with beta 1.36 times the 12 dB value and about 52 deg of margin.
     - phase margin in a state that no row covers
     - None needed. With both switches on, f4 and f8 both sit at the summing node, so the four units between them carry no current and the network is the 12 dB one. With both gates tied to vss the loop gave 11.92 dB and 63.4 deg at ff_cold (schematic, one-off run).
     - gsel_sweep rows at every corner, and the one-off run in the design notes.
   * - N2
     - The 18 dB gain at ss_hot passes by 0.04 dB, and a T0 1.4 dB lower would fail it. The reviewer proposed Rf of 8.13 units.
     - small margin on gain_18db
     - None. The plan rules out centring Rf above eight units, because the loop-gain error moves by about 0.2 dB across corners. The row gates CI, so a loss of margin cannot pass unseen.
     - gain_18db at every corner (17.814 dB at ss_hot) and at fast process, 85 C and 1.08 V (17.775 dB, one-off run).
   * - N3
     - The sinks at three times the length have a higher saturation voltage, and the replica sink M7r or the M7 mirror could leave saturation at ss_cold.
     - replica_headroom, and Rz through the replica
     - None needed. Every device of the replica stack and its loop, M6r and M7r among them, keeps 46.7 mV beyond its saturation voltage at ss_cold, and the zero placement holds at the locked corners.
     - replica_headroom_margin (46.7 mV at ss_cold), replica_headroom_mismatch (44.1 mV for the least of 40 samples), zero_placement 0.932 to 1.032.
   * - N4
     - The CMFB half tails at 30 uA raise the error pair's gm and the 170 kOhm sense halves the sense node's pole, both of which cut the CMFB margin, and no CMFB margin was shown after the change.
     - cmfb_phase_margin
     - None needed. The sense resistors keep their 75 fF bypass capacitors.
     - cmfb_phase_margin, 61.2 deg at ff_cold and 64.0 to 66.5 deg at the other corners.

The Q channel
-------------

The plan of the Q channel was reviewed before design work by one reviewer who had no part in it, by hand calculation from the kit's mismatch libraries and with small two-channel decks on the schematic leaves at tt (40 fixed seeds a case). Its cases are Q1 to Q5. The review of the landing before the pair measured three more cases on the built amplifier, entered as L1 to L3. Figures in the last column come from the last ``signoff run`` of signoff/pirbb.toml, with every leaf drawn and extracted, unless a run is named. The pair's gain and phase rows judge the mean plus and minus three sigma of 50 fixed-seed samples at tt against three times the sigma budget, so a systematic I-to-Q error counts against them too.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 26 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - Each core mirrors its tail 1:25 from its own 10 um x 1 um reference at gm/ID 17.8. With ideal, equal 10 uA into each core the tails of two channels differed by 2.25 percent sigma, and the phase at 25 MHz and 18 dB by 0.51 deg sigma, with one of 40 samples at 37.7 dB of image rejection. With a bias chain a channel it was 3.42 percent, 0.73 deg and 9 of 40 samples under 40 dB.
     - fails the phase and image-rejection budgets
     - pirbb_iq joins the tail gate nbias (a new port of pirbb_stage1 and pirbb_core, labelled on the core's left edge) and the sink gate ib_out of the two channels, so both reference diodes carry both bias currents and only the output devices differ. With M5 as built (250 um2) the tails still differed by 0.717 percent sigma over 50 samples (iq_tails, schematic leaves, tt), over the 0.7 percent allowed, so M5 and its reference grew to 1000 um2 (5 um x 2 um fingers, same W/L and finger count).
     - iq_tail_difference (0.29 percent sigma, schematic leaves), iq_phase_mismatch and iq_phase_mismatch_18db (-0.24 to 0.25 deg and -0.35 to 0.35 deg as mean and three sigma), image_rejection and image_rejection_18db (least 47.3 and 49.0 dB), iq_iref_imbalance.
   * - Q2
     - A splitter that pushes 10 uA into each channel's iref pin leaves its PMOS output 0.153 V at 1.08 V, slow and cold, once the diodes it feeds are sized for matching, and mn4 falls 157 mV into triode.
     - the splitter fails headroom and matching
     - No splitter. Each channel keeps its own pirbb_bias and iref pin (iref_i, iref_q), and the joined references of Q1 make the match independent of the two currents.
     - iq_iref_imbalance and iq_iref_imbalance_18db (iref_q 5 percent high moves the 25 MHz phase by at most 0.040 deg at every corner), the headroom bench unchanged, and the fault unjoined_tail, which leaves nbias apart and fails iq_iref_imbalance.
   * - Q3
     - A crosstalk row on extracted leaves reads about 100 dB under its -60 dB limit and cannot fail, while 1 fF from outp_i to Q's summing node gives -64.7 dB at 25 MHz and 18 dB. Such coupling exists only in the drawn pair.
     - a row that cannot fail
     - The crosstalk row comes with the drawn pair, on its extracted top, with a known-answer test (2 fF of coupling reads about -58.7 dB and fails).
     - Not built yet. The drawn pair and its crosstalk row stand on signoff/pending.
   * - Q4
     - Rf units 1.7 percent longer move the network's ratios to about 4.06 and 8.13, outside the met rows ratio_12db (3.98 to 4.02) and ratio_18db (7.96 to 8.04).
     - a met row fails
     - The ratio rows keep their width of 0.5 percent about the new design ratios, 4 (Rf + Rs)/(Rin + Rs) = 4.064 and 8.127 with the tt switch resistance, and the amplifier's gain rows judge the centring.
     - ratio_12db and ratio_18db on the redrawn network (4.0634 and 8.1269 at tt), gain (11.981 to 12.072 dB), gain_18db (17.948 to 18.066 dB), gain_18db_fast_hot_low (17.919 dB) and gain_18db_mismatch (least 17.917 dB of 20 samples at ss_hot).
   * - Q5
     - The differential gain is the mean of two half circuits' ratios, so the I-to-Q gain sigma is the unit's sigma times the square root of 1 + 1/N: 0.044 and 0.041 dB with the 2 um x 7.5 um unit, over the 0.033 dB budget. A bandwidth difference also moves the magnitude at 25 MHz, which the budget left out.
     - budget arithmetic wrong both ways
     - The units grew to 2.8 um x 10.5 um (29.4 um2, 1.96 times the old area) for Rin, and 2.8 um x 10.68 um for the Rf units. The image rejection is judged on the complex error at 1, 10 and 25 MHz.
     - iq_gain_mismatch and iq_gain_mismatch_18db (-0.069 to 0.063 dB and -0.068 to 0.063 dB as mean and three sigma), image_rejection at 1, 10 and 25 MHz. The 12 dB phase margin at ff_cold stays at 60.2 deg with the larger units.
   * - L1
     - The 18 dB gain kept 0.054 dB of margin at ss_hot and none under mismatch: 20 samples at ss_hot gave 17.755 to 17.859 dB against a floor of 17.76 dB.
     - gain_18db fails on a chip
     - The longer Rf bodies of Q4 centre both settings.
     - gain_18db_mismatch (every one of 20 samples at ss_hot within the 18 dB window) and gain_18db_fast_hot_low.
   * - L2
     - gain_change_excursion measures the output beyond the new envelope, so at a step down it reads the old envelope's size, about 150 mV, whatever happens at the edge, and a glitch of about 100 mV beyond the old envelope passes its 250 mV limit.
     - a glitch can pass unseen
     - A second figure measures the output beyond the larger of the old and new envelopes, with the old one fitted over the microsecond before the edge.
     - gain_change_glitch (at most 50 mV), and tests/test_gain_change.py plants a 0.1 V spike at either edge.
   * - L3
     - CI took 28 min 19 s before the pair, with the datasheet's HD3 sweeps run one after another for about 6 min, so the pair's 50-sample rows would push it past 30 min.
     - CI over its time
     - The HD3 sweeps of both settings share one pool of single-threaded ngspice runs, one a core. The tests and the drawn cells' own sign-offs run beside the whole amplifier's. Each pair run solves its operating point once, reading 1, 10 and 25 MHz from one sweep in 1 MHz steps, and takes the gain setting from the gsel source's own value. The fault q_gsel_low is aimed at the pair's nominal 18 dB function row rather than its 50-sample mismatch row, which it also fails, and a fault's build redraws only the patched cell.
     - The time of ``bash .ci/run`` on a clean clone, given in the README.
