Design notes
============

These notes keep each design failure met while building pirbb, with its cause and its fix. Figures come from ``signoff sim`` or ``signoff run`` on signoff/pirbb.toml unless a block testbench is named. Up to the section on the drawn core they are from the schematic, with the kit's cparasitic wire loads on every block, and from there on the core is drawn and has no wire loads on its schematic. From the section on the I and Q pair on, every leaf is drawn and extracted.

Fixed-load current and the output common mode
---------------------------------------------

The first stage-1 bias fed the fixed-load PMOS diode from a plain NMOS mirror leg. That leg ran at about 0.65 V of drain voltage against 0.30 V at its reference, and channel-length modulation made it 25 percent hot (15.6 uA instead of 12.5 uA). The fixed loads then carried 116 uA of the 122 uA per side, and the CMFB had to turn its diode down to 5 uA. Because the error pair is degenerated on purpose (R5), that took 0.18 V of error, and the output common mode sat at 0.47 V at tt (step bench).

The fix puts the reference at the tail's drain voltage and the leg at the tail's source level. The reference is cascoded through a 25 kOhm rppd shift, and the leg carries one input-pair finger on each input, so its drain follows the tail node at every corner and input level. The output common mode is now 0.66 to 0.68 V over the four corners (step bench).

Operating point at ss_cold
--------------------------

A cascode on the leg with its gate on ib_tail, the first try at the fix above, made the operating point fail at ss_cold: gmin stepping and source stepping both failed and ngspice fell back to a transient operating point in every small-signal bench. The leg cascode was removed in favour of the input-pair replica, and no bench falls back any more.

Loop gain at ss_hot
-------------------

With a 0.5 um input pair the input devices' output conductance set the first-stage gain, and T0 at ss_hot was 31.6 dB (38) against the budget of 40. The pair is now 0.8 um long at the same gm/ID, which gives T0 = 32.6 dB (42.6) at ss_hot, and the phase margin at ff_cold stays at 69 deg. The output common-mode sense of the replica loads the outputs a little, and the last run gives 32.3 dB (41.2) at ss_hot and 70.2 deg at ff_cold.

CMFB tail at ss_cold
--------------------

In the CMFB block testbench (benches/block/pirbb_cmfb_tb.sp) a plain diode reference for the error-pair tail gave 12 percent less CMFB-load current at ss_cold, about 22 mV of output common-mode shift. A device on vcm now holds the reference diode's drain at the pair's source level, and the current is within -2 to +4 percent at every corner. The cost shows while vcm is absent: ib_cm rises to the bias block's compliance and the tails and CMFB loads run at several hundred microamperes. They recover within 100 ns of vcm arriving. No row covers a late vcm.

Bias cascode at fast process and 85 C
-------------------------------------

In the bias block testbench (benches/block/pirbb_bias_tb.sp) a resistor-biased NMOS cascode put the reference cascode into triode at ff process, 85 C and 1.08 V, where the NMOS threshold is about 0.12 V, and the copy leg ran 2.6 percent high. The NMOS side is now a stacked diode. Its cost is a higher iref pin voltage, 0.64 V at ss_cold, so whatever sources iref on the chip keeps about 0.44 V of compliance at 1.08 V.

Replica headroom at ss_cold
---------------------------

The replica stack holds VSG11 + VSG10 + VDS9 in the supply. At ss_cold (1.08 V, -40 C) the PMOS thresholds are high enough that M9 keeps only about 50 mV against a vdss near 95 mV, so the row replica_headroom reads -41.5 mV there, while tt, ss_hot and ff_cold give 154, 1.8 and 312 mV. M9 then runs in triode, the replica current drops, and Rz rises. The closed loop still meets every row at ss_cold (81.7 deg of phase margin). Three attempts were recorded with the headroom bench at ss_cold and the loop bench at the corners:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sizes
     - Headroom at ss_cold
     - Outcome
   * - 1
     - M6 60 fingers, M11 2, M10 1, M9 4, M8 16 (the committed sizes)
     - -41.5 mV
     - every other row met
   * - 2
     - M10 2 fingers and M8 32 at the same Rz, M9 8
     - -11.6 mV
     - 66.1 deg at ff_cold, M8's gate capacitance about 380 fF, over the Cc/4 of R1
   * - 3
     - as attempt 2, with M6 90 fingers and M11 3
     - +3.2 mV
     - 67.0 deg at ff_cold, but M8 over Cc/4 and the estimated p3 under 4 fc, which the sizing test refuses

Attempt 3 meets the row by a few millivolts only by giving up the fix of R1. The cause is that vgz = vdd - VSG6 - VSG8 whatever the replica looks like, and that the plain mirrors of the first cut also let the replica current follow vgz. The replica bias was therefore rebuilt, as the next section describes.

Replica bias
------------

The replica holds vb at the o1 level by feedback, and it makes the stack current a fixed fraction of I6, so the nulling resistor tracks the output device without any absolute current. Its parts sit in two cells.

pirbb_stage2 holds an output-stage replica and a sense of the output common mode. M6r (16 fingers of M6) has its gate on vb, and M7r (8 fingers of M7) has its gate on ib_out. Both share node ro, which sits at the output level only when vb equals the o1 level, because the two devices then run exactly as M6 and M7 do. Two 85 kOhm rppd average outp and outn into sc.

pirbb_rzbias holds the stack and an error amplifier. The amplifier compares ro with sc and drives the stack sink M9 through Mh and the diode M9d, so the stack current settles where M6r balances M7r. M11 (8 fingers of M6) then puts vb at the o1 level and carries I6 times 8/60 into M10 and M9. The 12 to 21 percent surplus that the M7 mirror gives I6 is shared by the replica, so it cancels. The amplifier's offset reaches vb divided by the gain of the replica stage (about 27), and M9 only has to stay saturated.

The n-wells of M8p, M8n and M10 are each fed from vgz through their own 85 kOhm rppd. The forward bias is then VSG10 for M8 and M10 alike, 0.44 V at ss_cold and 0.30 to 0.39 V at the other corners, and the junction current lands in vgz. At ss and 85 C it drops 4 mV across the M8 feed. An overloaded side cannot pull the other well with it. A one-off run of the headroom bench with o1p held at vdd gave 0.2 to 3.1 uA from that well into vgz over tt, ss_hot, ff_cold and fast process at 85 C and 1.08 V, and the loop held vgz within 0.05 mV. The overload bench now covers the case in the whole circuit: eight times the full-scale input for 1 us moves vgz by 43 to 65 mV, and the output and vgz are back within 6 mV and 1 percent 35 to 200 ns after the release (200 ns at ss_cold, extracted core).

.. list-table:: Ports between the second stage and the replica
   :header-rows: 1

   * - Port
     - From
     - To
     - Description
   * - vb
     - pirbb_rzbias
     - pirbb_stage2
     - o1 level from M11, gate of M6r
   * - ro
     - pirbb_stage2
     - pirbb_rzbias
     - output of the output-stage replica, amplifier input
   * - sc
     - pirbb_stage2
     - pirbb_rzbias
     - output common mode, amplifier reference
   * - vgz
     - pirbb_rzbias
     - pirbb_stage2
     - gate of M8 and feed of its wells

The loop has its pole at the amplifier output h (0.2 uA tail, 2 pF) and a zero from an 8.3 kOhm rppd in series with the capacitor. The capacitor is split between vss and vdd. After the supply ramp h then starts near mid-supply with M9 on, so M8 conducts while the main loop settles and the slow amplifier has little to slew. The rzloop bench breaks the loop at vb with a Tian probe, where every path of the loop passes, and its row asks for 60 deg.

The headroom bench now wires pirbb_bias, pirbb_stage2 and pirbb_rzbias from their own files, with o1 tied to vb and the outputs held at vcm, and it takes VDS - vdss of every device of the stack, the output-stage replica and the amplifier. Diodes count too. An NMOS diode in weak inversion at fast process and 85 C has a VGS below the PSP vdss, which is why M9 and M9d run at 0.46 uA/um.

Six attempts were recorded with ``signoff sim`` on the schematic (zero, rzloop, headroom and startup benches). A proposal before them, a shared well held 0.3 V below vb by an rppd and an NMOS sink with L8 = L10 = 0.2 um, was reviewed and not built. Its plain sinks let I10 follow vgz (18.3 to 30.7 uA from 0.12 to 0.7 V of VDS at tt), which spread Rz gm6 by a factor of 2.9 in the review's own runs.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Topology and sizes
     - Figures
     - Cause and fix
   * - 1
     - wells on vgz, M6r 8 and M7r 4 fingers, amplifier with a 2 uA tail and a Miller capacitor from h to ro, M9 46 fingers of 5 x 0.5 um, M10 6 and M8 18 fingers
     - zero_ratio 0.969 (ss_hot) to 1.069 (ss_cold) and M9 margin 17.4 mV at ss_cold, mismatch 2.76 percent with M10 7 and M8 20 fingers, rzloop -31 deg at tt with 1 pF, and in a step bench that was not kept a 2 uA step into vgz oscillated at about 7 MHz
     - The Miller capacitor closes a local loop through gs, vgz and vb with a gain of about 22 and poles at 50 to 100 MHz. M10 went to 7 and M8 to 20 fingers (24.6 mV, 230 fF of gate at ff_cold), and M6r and M7r doubled (mismatch 2.3 percent).
   * - 2
     - as 1, with 3 pF from ro to vss
     - rzloop 14 deg (ff_cold) to 41 deg (ss_cold), a step rang at 33 MHz
     - The local loop is still too fast. The Miller capacitor was dropped.
   * - 3
     - pole at h, 0.2 uA tail, 2 pF from h to vss, then an rppd zero in series
     - 43 deg at ff_cold without the zero, 73 to 93 deg with it
     - kept
   * - 4
     - as 3, extended headroom bench
     - M9d -15 mV at fast process, 85 C and 1.08 V, and the amplifier's Mb 7 mV at ss_hot
     - M9 and M9d at 0.46 uA/um with L = 0.3 um (M9d +31 mV, M9 22.5 mV at ss_cold), Mh 40 x 0.5 um and the pair 2 x 1 um, so h sits higher (Mb 127 mV at ss_hot)
   * - 5
     - as 4, loop capacitor to vss only
     - startup 6.6 us at ss_cold, h slewing up from ground at 0.1 V/us
     - the capacitor split between vss and vdd, 2.2 to 2.6 us
   * - 6
     - as 5, M8 and M10 at 0.25 um, the Cc/4 limit taken at each corner's capacitor
     - M10 11 and M8 28 fingers, 214 fF of gate at ff_cold against 225 fF, headroom 40.5 mV at ss_cold, zero_ratio 0.963 to 1.053, mismatch 2.60 percent, rzloop 84.0 deg at ff_cold
     - kept

M10 sets the headroom and M8's gate capacitance against each other, so ``make sizing`` picks the most M10 fingers that keep M8 under Cc/4. At 0.3 um that gave 7 and 20 fingers, with 230 fF of gate at ff_cold. The review of the rebuilt replica (F1) showed that this is over a quarter of Cc there, because cap_cmim is 10 percent low at bcs (226 fF). The limit is now taken at the capacitor corner that goes with each process corner, and M8 and M10 are 0.25 um long. The shorter gate leaves room for 11 M10 and 28 M8 fingers, and the lower current density in M10 nearly doubles the headroom at ss_cold.

The last run of ``signoff run signoff/pirbb.toml`` (the one behind the README's results) gave these figures on the schematic of the replica:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - zero_placement
     - 0.979
     - 1.053
     - 0.963
     - 1.019
   * - replica_headroom_margin (mV)
     - 140.6
     - 40.5
     - 124.3
     - 164.4
   * - replica_loop_phase_margin (deg)
     - 95.1
     - 96.3
     - 95.4
     - 84.0
   * - startup (us, extracted core)
     - 2.60
     - 2.22
     - 2.52
     - 2.31

The mismatch rows gave 2.60 percent for zero_placement_mismatch (20 samples at tt) and 35.4 mV for the least headroom sample (ss_cold, sample 18). The output-stage replica sets most of that spread. With 8 and 4 fingers it alone gave 2.35 percent, against 0.8 percent for M11, 0.6 for M10 and 0.5 for M8 (attempt 1 sizes).

Drawn core
----------

pirbb_core is drawn by layout/pirbb_core.tcl from the kit's Magic generators: stage 1 on the left, stage 2 in the middle and the replica abutting it on the right, 212 um by 74.5 um (15794 um2 in signoff's figure) when first drawn, and 306 um by 74.5 um (22797 um2) since the longer loads and sinks of the second gain setting. Its extraction adds 1314 fF of wiring capacitance, and every closed-loop bench simulates it. Against the schematic of the core, which has no wire loads since it was drawn, the extracted core gives 58.8 MHz instead of 56.8 MHz at ss_hot and 67.8 deg instead of 70.1 deg at ff_cold (``signoff sim`` ac and loop, with and without ``--schematic``). These failures were met on the way.

- A Tcl error in a Magic batch script still ends Magic with status 0, so a broken layout looked built. The build runs inside ``catch`` and exits with status 1, and ``make gds`` deletes the old GDS first, so that a failed build leaves nothing that a later check could judge.
- The kit's via procedures read the box in internal units while the script works in microns, and every via was refused as too small. ``via_at`` switches units around the call.
- End dummies first shared diffusion with o1p and o1n. Magic then gave each such dummy the whole net's junction area (as = 32.4 um2, ps = 237 um), which would have added about 50 fF of false load to each output. Every dummy now sits on its own diffusion on a supply.
- The kit's Metal2 gate pads at L = 0.3 um and 0.5 um and the rppd end pads are under the minimum area of 0.144 um2. The script lengthens them, and the two M6 rows moved 7 um apart so that the lengthened pads keep their space.
- Magic's own bent rppd (snake) extracted with both ends on one node and drew a far end that KLayout's deck refused. The b = 7 resistors are painted by hand, with the centre line at the PCell's length, so that signoff reads them back as l = 20 um, b = 7.
- Magic writes rppd without EXTBlock (111/0). layout/extblock.py adds it over every resistor's pSD after Magic has written the GDS.
- M8 at 28 fingers of 0.25 um no longer fitted beside the output-stage replica M6r in a 60 um stage 2. Widening the cell to 76 um then shorted o1p and o1n to outp, because the output straps sat at fixed positions. They are now placed about the cell's axis.

The project's own rule script (layout/check_rules.py) measures LU.b and the wide-metal spacing on the same GDS and finds no violation. On its test cases it is stricter than the kit's deck in two places: the deck passes an N+ area that reaches a tie's 20 um range only in part, and it passes two wide Metal1 lines 0.21 um apart, because KLayout's shielding hides a line's own edge from its wide copy.

Second gain setting
-------------------

The 18 dB setting switches the feedback string of pirbb_fbnet. Each side has Rin, one 1 kOhm rppd unit, in series with the always-on PMOS Sin, and a string of eight units from the output whose tap f4 (after four units) reaches the summing node through S4 and whose end f8 reaches it through S8. Sin, S4 and S8 are 32, 8 and 4 fingers of one 4 um by 0.13 um finger, so S4 and S8 have four and eight times Sin's resistance and the gain is 4 or 8 whatever that resistance is. gsel drives two inverters and then the two skewed drivers of g4 and g8. Figures below are from the last ``signoff run`` of signoff/pirbb.toml, on the extracted core and feedback network, unless a run is named.

Note that with both switches on the gain is that of four units, not of 4 kOhm in parallel with 8 kOhm. S4 and S8 then hold both ends of the four units between f4 and f8 at the summing node, so those units carry no current. A one-off ``signoff sim`` of ac and loop with both gates tied to vss (schematic, scratch copy) gave 11.92 dB and 63.4 deg at ff_cold.

Switch wells
~~~~~~~~~~~~

With the n-well on vdd, a switch whose terminals sit at 0.65 V has 0.43 V of reverse source-well bias at 1.08 V, and its threshold at ss_cold rises to about 0.60 V against 0.54 V with the well on the source. One-off .op runs of single devices at ss_cold gave 2.55 kOhm for 10 um with the well on vdd and 1.28 kOhm with the well on the source. For 100 Ohm, Sin then needs 250 um or 128 um. An .ac run of Sin and S4 conducting and S8 off at 100 MHz put 783 fF or 373 fF on the summing node at ff_cold. The switches of each side therefore share one n-well tied to that side's summing node. ``make sizing`` takes the nearest multiple of 8 fingers to 100 Ohm (R/10) at ss_cold from its tables, and its table gives 104 Ohm there and 40 Ohm at ff_cold.

Loop gain at 18 dB
~~~~~~~~~~~~~~~~~~

A trial with Rf of eight units and no switches gave 17.734 dB at ss_hot with T0 = 29.1 dB (``signoff sim`` ac and loop, schematic). The plan expected the 4 dB that it lacked to come from the first stage, but the input pair sets that stage. At the pair's VDS of 0.32 V the .op of the whole circuit at ss_hot gave gds1 = 105 uS against 8.8 uS for each fixed load and 5.1 uS for each CMFB load, and single NMOS at the pair's bias gave gm/gds of 18.6 at L = 0.8 um, 20.1 at 1 um and 22.8 at 1.5 um. A longer pair would have added its gate capacitance to the summing node as well. The output stage had room: gds7 = 107 uS at L = 1 um fell to 66 uS at 2 um and 50 uS at 3 um with the width kept.

These attempts were run at ss_hot on the schematic with the eight-unit string, before the switches were added:

.. list-table::
   :header-rows: 1

   * - Change
     - T0
     - Gain at 18 dB
   * - none
     - 29.14 dB
     - 17.734 dB
   * - M7, M7d and M7r at L = 2 um
     - 30.31 dB
     - 17.772 dB
   * - M7, M7d and M7r at L = 3 um
     - 30.82 dB
     - 17.787 dB
   * - and the fixed loads at L = 2 um
     - 31.01 dB
     - 17.793 dB
   * - and the CMFB sense at 170 kOhm
     - 31.38 dB
     - 17.803 dB
   * - cascoded sinks instead, L = 1 um
     - 32.37 dB
     - 17.829 dB

The cascoded sinks gave most but change the core's topology and were not built. The design keeps the sizing changes of the fifth line, which cost no current. With the switches and the drawn network the gain at 18 dB is 17.814 dB at ss_hot, 0.054 dB inside its window, and 17.775 dB at fast process, 85 C and 1.08 V (``signoff sim`` ac at that crossing, extracted). Note that the plan rules out centring Rf above eight units, so this margin stands as it is. The power at tt is 1.401 mW, below the 1.50 mW of the one-setting design. The longer sinks mirror their 10 uA reference more closely (316 uA per side against 343 uA at L = 1 um, .op of the schematic at tt), which more than pays for the 10 uA that the CMFB half tails below add.

The longer M7r raised the gain of the replica's output stage, and the replica loop's phase margin fell from 84 deg to 59.3 deg at ff_cold (rzloop, schematic). The loop's zero resistor was shortened from 16 um to 11 um (8.3 to 5.7 kOhm), as ``make sizing`` now gives it from the new crossover, and the margin is 65.1 deg there.

Phase margin with the switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 12 dB loop at ff_cold is the tightest, because its crossover is highest. It gave 63.5 deg on the schematic with the switches and their wire loads, and the last sign-off run gives 60.35 deg with the drawn core and network, against the design target of 60 deg and the limit of 55 deg. At 18 dB the least margin is 70.7 deg (ff_cold).

Gain change
~~~~~~~~~~~

The limits of the gain-change rows were set before their first run: settling to 1 percent of the new tone within 200 ns, and no output beyond the new envelope by more than 250 mV. The model's clip level, from the DC sweep of the model bench, is 0.99 V differential at ss_hot, so 250 mV beyond the 0.3 V envelope of 18 dB keeps the output well inside its linear range. The tone gives 0.6 Vppd at 18 dB and 0.3 Vppd at 12 dB, so that neither setting clips. A step down starts from the old, larger envelope, so its excursion is the difference of the two envelopes, about 150 mV.

The review expected plain complementary gates to leave both switches off for about 2 ns at a 5 ns gsel edge. The two inverters of the buffer sharpen every edge, however, and a copy with balanced drivers (2/0.13 um PMOS) settled as fast as the skewed one on the schematic: 14, 7, 55 and 70 ns against 24, 9, 66 and 69 ns at tt for the four edges, with no excursion. Its gates, however, were both above a tenth of vdd for 0.25 to 1.25 ns at each edge, where the skewed drivers keep both below it for 1.25 to 5.5 ns. The overlap of the two gates is therefore a row of its own, gain_change_overlap (at least 0.5 ns), and that is what the planted fault plain_drivers fails. A first version read the gates in the whole-amplifier transient, which took 5.6 min a corner on the extracted netlists. The switch_overlap bench now drives the same four gsel edges into the extracted feedback network alone, with every other pin at vcm_ref, in 30 s for the four corners, and gives 1.09 to 3.22 ns in the whole amplifier against 1.20 to 3.33 ns alone. With the plain drivers it gives -0.84 to -1.43 ns (``signoff sim`` on a patched copy). The last run gives an overlap of 1.20 ns (ff_cold) to 3.33 ns (ss_hot), settling of 71 to 77.5 ns and an excursion of at most 150.9 mV.

gsel between its levels
~~~~~~~~~~~~~~~~~~~~~~~

A DC sweep of gsel from 0.2 to 0.8 V in 1 mV steps through the whole amplifier (gsel_sweep bench) shows no level that opens the loop. The gain steps from 3.92 to 7.88 within 1 mV, at 0.469 V (ss_cold), 0.483 V (tt) and 0.521 V (ff_cold), with one intermediate point each (7.56, 4.87 and 7.63), and the supply current moves by less than 40 uA over the sweep. With gsel at mid-rail (0.5 vdd) the amplifier sits at 18 dB at tt, ss_cold and ff_cold (17.88, 17.91 and 17.93 dB, ``signoff sim`` ac at gsel_level 0.5) and draws 1.406 mW at tt. The rows gsel_sweep_gain_max and gsel_sweep_gain_min keep this at every corner.

Output common mode
~~~~~~~~~~~~~~~~~~

The output common mode sat 27 to 31 mV above vcm at tt, ss_hot and ff_cold. The stage-1 tail runs 5 to 12 percent above 250 uA there, because its drain sits about 0.1 V above the drain of its cascoded reference (0.316 V against 0.215 V at tt), while at ss_cold both sit at 0.238 V. The CMFB loads then had to carry 36 uA instead of 31 uA, and the degenerated error pair took 30 mV of error to unbalance by the 7.4 uA that this needed (.op of the schematic at tt). The CMFB half tails now carry 30 uA instead of 25 uA, and the output common mode is -3.8 to -22.6 mV from vcm over the four corners, and -39.1 to +16.7 mV over 20 mismatch samples at tt. The spread comes mostly from the small references of the tail and the fixed loads. The CMFB phase margin is 61.2 deg or more.

Zero placement on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The zero bench now reads the drawn core through labels on o1p, o1n, zp and zn in its top cell, and needs no device value. One .ac run drives the inputs and a second injects 1 A into each output. The zero node's current balance gives Rz Cc with the node's own capacitance, and the output node's balance over both runs gives gm6 and CL + Cc by least squares, so Rz gm6/(1 + CL/Cc) = Rz Cc gm6/(CL + Cc). On a known stage the measurement returns the exact ratio, also with 100 fF on the zero node (tests/test_zero_nodes.py). The earlier bench stays as zero_schematic. The last run gives 0.932 (ss_hot) to 1.032 (ss_cold) on the extracted core and 0.941 to 1.039 on the schematic, 0.945 to 1.035 at 18 dB, and 1.6 percent sigma over mean over 20 mismatch samples.

At fast process, 85 C and 1.08 V the extracted core gives 0.846, outside 0.9 to 1.1. Over that crossing and ss_cold the ratio spans a factor of 1.22, and the window allows 1.222 only if it is centred exactly, so no choice of M8 or M10 fingers fits both. Three attempts on the schematic zero bench confirmed it: M8 of 26 fingers gave 0.915 at the crossing but 1.125 at ss_cold, M10 of 12 fingers 0.909 and 1.112, and M8 of 27 fingers 0.881 and 1.083. The design keeps M8 at 28 fingers, the row stands on signoff/pending with its best figure, and the main loop keeps 66.7 deg of phase margin at that crossing.

Faults of the feedback network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the network was drawn, a schematic patch alone no longer reached the simulation, so each fault patches both cells/pirbb_fbnet.spice and layout/pirbb_fbnet.tcl and is built with ``make gds``. The earlier short_feedback fault drew Rf as three units. The drawn row routes every net on one side of the resistors, and a tap after three units would put f4 on both sides, which the row cannot draw. A patched copy that tried it failed LVS and left the loop open. The fault became wrong_12db_tap, S4 on f8 instead of f4, which gives 17.66 dB at 12 dB (``signoff sim`` ac at tt on a patched copy) and passes LVS. swapped_taps swaps S4 and S8 and gives 12.33 dB at 18 dB.

Drawn feedback network
----------------------

pirbb_fbnet is drawn by layout/pirbb_fbnet.tcl, 67.2 um by 36.8 um (2469 um2 in signoff's figure), and signoff/pirbb_fbnet.toml passes DRC, LVS and its two rows. The ratio bench holds the summing nodes at vcm_ref and steps every pin by 10 mV. On the extracted cell the feedback leg is 4.00000 and 8.00000 times the input leg at tt, ss_hot and ff_cold (7.99999 for 18 dB at ss_hot), and the input leg, Rin with Sin, is 1058, 1184 and 940 Ohm there. The extraction holds no wire resistance (parasitics "c"), so the ratio shows how well the devices match, and not the wiring.

The extraction puts 311 fF of wiring capacitance on the cell, 76 fF of it on each summing node. Only 8.5 fF of that goes to vss, and most of the rest goes to ip, f4 and f8, which follow the summing node through Sin, S4 and S8. A one-off .ac run at 1 MHz and tt with every other pin held (not kept as a bench) gave 224 fF at sump with gsel low and 201 fF with gsel high on the extracted cell, against 239 fF and 221 fF on the schematic without wire loads. The kit's MOS models add an estimate of the overlap capacitance of the layout when pre_layout is 1, as in a schematic, and leave it out for extracted devices. Magic's SG13G2 extraction gives an n-well no capacitance to the substrate, so the junction of each switch well (190 um2 and 74.5 um of edge, on sump or sumn) is missing from these figures. A one-off loop run at ff_cold with 40 fF added from each summing node to vss, an estimate of that junction, gave 59.7 deg against 60.35 deg without it (12 dB, extracted core and network, scratch copy).

These failures were met on the way.

- The cparasitic wire loads of the schematic failed LVS as ideal elements. They were removed from cells/pirbb_fbnet.spice once the cell was drawn.
- At L = 0.13 um the generator leaves 0.08 um between the Metal1 gate contacts of neighbouring fingers, where M1.b asks for 0.18 um. Each part of a switch row now has one gate net, with S4 and S8 in separate parts, and the contacts of a part are joined into one bar.
- device_row lengthens the Metal2 gate pads of short fingers 0.6 um beyond the gate tracks. A via stack of the well tie just below them broke M2.a, and one on the logic tie above joined g4 and g8 to vss in LVS. Both ties now sit 1.18 um from the gate tracks.
- On the 0.5/0.13 um NMOS the generator's Metal2 strips on source and drain come within 0.12 um of the gate pad, corner to corner, and on the 0.15 um PMOS the wide contact ends come within 0.16 um of the Metal1 gate contact. The buffer and driver devices get no source or drain vias from the generator and are wired by Metal1 ears, and a channel narrower than 0.3 um has its gate contact moved out to 0.35 um from the channel.
- Magic gives the end dummies of the switch rows a junction of 40 um2 on the summing node. It does no harm, because all four terminals of such a dummy are on that node.

Tracking of the nulling resistor
--------------------------------

``make sizing`` estimates Rz gm6/(1 + CL/Cc) from the tables, with M8 and M10 taken from curves whose well sits on the gate. It gives 1.010 at ss_hot to 1.133 at ss_cold, and the zero bench gives 0.963 to 1.053, a drift of 9.4 percent against the plan's budget of 10 percent. Rz gm6 itself is 7.7 percent higher at ss_cold than at ss_hot. M11 runs at its own VSG (about 0.45 V) while M6 sees vdd - 0.65 V, so I11 also moves with the supply by the output conductance of a 0.3 um device. The capacitor corners move 1 + CL/Cc from 2.51 at tt to 2.37 at wcs and 2.62 at bcs.

The zero bench wires the core's leaves from their schematics, which carry no wire loads since the core was drawn, so it does not see the drawn core's wiring. The extraction puts 132 fF on each output, 156 fF on each o1 and 54 fF on each Miller node. A one-off run of the zero bench with those capacitances added as lumped capacitors (not kept as a bench) gave CL = 1.62 pF at tt instead of 1.50 pF, and zero_ratio 0.929 at tt, 1.001 at ss_cold, 0.916 at ss_hot and 0.964 at ff_cold. That is still inside 0.9 to 1.1, but only 1.6 percent from the edge at ss_hot. The sizing estimate of CL (0.5 pF beside the 1 pF load) was set from the schematic and does not hold the drawn wiring either. Re-centring M8 on the drawn core would have pushed the schematic's ss_cold figure to about 1.09, so it waited for a zero bench that reads the extracted wiring. That bench now exists (section Second gain setting) and gives 0.932 at ss_hot to 1.032 at ss_cold on the extracted core, so M8 stays at 28 fingers. The earlier bench runs on as zero_schematic.

Crossings
---------

``make crossings`` runs the benches outside CI at the crossings that the ranges allow beyond the locked corners. Slow and cold is the ss_cold corner itself. The last run, after the pair's larger units and tail mirror and the drawn bias and CMFB, gave these figures at 12 dB, on the four extracted leaves for the benches that instantiate pirbb, and with the core on its schematic for headroom, zero_schematic and rzloop (``make crossings``, about 5.5 minutes on 8 cores):

.. list-table::
   :header-rows: 1

   * - Bench
     - ff, 85 C, 1.08 V
     - ss, -40 C, 1.08 V, bcs passives
     - ff, -40 C, 1.32 V, wcs passives
   * - gain (dB)
     - 11.950
     - 12.041
     - 12.086
   * - bandwidth (MHz)
     - 89.2
     - 124.4
     - 110.7
   * - phase margin (deg)
     - 66.6
     - 61.1
     - 63.4
   * - common-mode phase margin (deg)
     - 67.6
     - 66.4
     - 69.4
   * - replica loop phase margin (deg)
     - 74.1
     - 83.5
     - 69.4
   * - startup (us)
     - 1.73
     - 2.05
     - 2.46
   * - zero_ratio, extracted
     - 0.838
     - 0.929
     - 1.103
   * - zero_ratio, schematic
     - 0.839
     - 0.923
     - 1.113

At fast process, 85 C and 1.08 V it also gave T0 = 33.1 dB, -76.6 dBc of HD3, 10.21 nV/rtHz, a tail ratio of 1.380, a replica headroom of 25.0 mV (22.6 mV for the least of 20 samples), 2.14 percent sigma of zero_ratio over 20 samples and 106.7 ns of overload recovery. At 18 dB there the gain is 17.919 dB (17.882 to 17.958 dB over 20 samples), the bandwidth 43.8 MHz, the phase margin 75.4 deg, the HD3 -74.6 dBc and the noise 9.36 nV/rtHz. The gain, bandwidth, phase margin, replica headroom and zero placement there are also rows of signoff/pirbb.toml.

The zero placement misses its window at two crossings, 0.838 at fast process, 85 C and 1.08 V and 1.103 with fast MOS and wcs passives. Both add the temperature drift of Rz gm6 to a capacitor corner that pushes the same way, and no M8 size can centre both (section Second gain setting). The first is the row zero_placement_fast_hot_low, which stands on signoff/pending as out of reach. No row covers the second. The main loop keeps 66.6 and 63.4 deg there. ``make crossings`` exits with a failure because of these two misses, which is expected.

Real-number model
-----------------

model/pirbb.sv models the closed loop from its parts. The open-loop core is a gain with a dominant pole, an output pole with the compensation zero, and a third pole with a right-half-plane feedthrough zero, each section stepped with its exact exponential. The feedback network is Rin and Rf with the 50 Ohm source in series with Rin, and each summing node carries a capacitance. The loop is closed inside the model, one step of 5 ps at a time, so the model's bandwidth is a prediction from the blocks and not a fit of the closed-loop curve. A cubic term and hard clipping act at the core's output, inside the loop.

The gsel input (a logic bit) selects one of two sets of feedback and core figures. The core's figures differ between the settings because the 9 kOhm string loads the outputs less than the 5 kOhm one, which raises the core's gain by about 2.4 dB and lowers its dominant pole. A change of gsel switches both sets at the next 5 ps step and keeps the state of the summing nodes and the core, so the model shows the loop settling to the new gain but not the make-before-break overlap of the switches. An unknown gsel (an open input in Icarus) stops the model.

.. list-table:: Parameter file
   :header-rows: 1

   * - Name
     - Meaning
   * - input_ohms
     - Rin with Sin, shared by both settings
   * - feedback_ohms_12db, feedback_ohms_18db
     - Rf with the conducting switch, from the output to the summing node
   * - sum_farads_12db, sum_farads_18db
     - summing-node capacitance of the network and of the core's input at the loop crossing
   * - core_gain, dominant_pole_hz, output_pole_hz, zero_hz, third_pole_hz, feedthrough_zero_hz, each with _12db and _18db
     - the core's open loop into the load of that setting
   * - cubic_per_v2, clip_high_v, clip_low_v
     - the output stage, fitted at 12 dB and used at both settings

The model bench (benches/model/run_model.py, bench ``model``) simulates the blocks at each corner through signoff's netlist, with the extracted core:

- the core's open-loop response into its real load at each setting, with the loop opened at the core's inputs by 1 GH chokes and the feedback network and 1 pF on the outputs, fitted from 1 kHz to 2 GHz,
- the feedback network alone at each setting, for Rin, Rf and its own capacitance at the summing node,
- a DC sweep of the whole amplifier for the clipping levels, at 12 dB,
- the third harmonic at 2 MHz and 0.6 Vppd with its phase, which gives the cubic once the model's own loop gain at 6 MHz is divided out, at 12 dB,
- and a transistor .ac run of the whole amplifier at each setting, the reference for the bandwidth.

The 18 dB copy of each deck ends with ``.param gsel_level=1``, as signoff writes it for a row at 18 dB, and each setting runs in its own subfolder (12db, 18db) of the run folder. The bench fails if the input leg differs between the settings by more than 0.1 percent. Note that the cubic is not checked against the transistors at 18 dB, so the model's distortion at 18 dB is an estimate.

It then runs a differential step with 100 ps edges through the 50 Ohm sources in Icarus and in Verilator at each setting, and takes the gain at 1 MHz and the -3 dB bandwidth from the transforms of the step's input and output derivatives. The two simulators give identical records, and the bench fails if they differ by more than 0.01 dB or 0.1 percent. The 12 dB figures keep their plain names (gain_db, bw_mhz, bw_error_pct), and the 18 dB figures carry 18 before the unit (gain18_db, bw18_mhz, bw_error18_pct).

The core's input capacitance must be in the model. The core presents about 0.55 pF per side at the loop crossing (1.56 pF at 1 kHz, where the first stage's gain multiplies its gate-drain capacitance), and with the summing nodes' 0.8 kOhm it adds a pole near 360 MHz to the feedback. The closed-loop formula on the measured open-loop response at tt gave 67.6 MHz without that capacitance and 83.7 MHz with it, against 83.5 MHz from the transistors (a Python calculation run once, not kept). The model therefore takes the core's input capacitance at the loop crossing from the open-loop run and adds the feedback network's own.

A fit with more freedom (two zeros and four poles, run once) finds a pole-zero pair at 7.9 and 8.0 MHz that cancels within 1 percent, and a complex pair of non-dominant poles near 460 MHz where the model has a double real pole near 290 MHz with its zero at 188 MHz. The model leaves out the pair at 8 MHz. The fitted pole and zero frequencies are therefore figures of the fit and not of particular devices.

The last ``signoff run signoff/pirbb.toml`` gave these figures in its model folders (model fitted to the extracted core, against the transistors with the extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model gain
     - Model bandwidth
     - Transistor bandwidth
     - Error
   * - tt
     - 11.880 dB
     - 84.80 MHz
     - 83.47 MHz
     - 1.59 %
   * - ss_cold
     - 11.893 dB
     - 90.68 MHz
     - 89.25 MHz
     - 1.60 %
   * - ss_hot
     - 11.824 dB
     - 58.85 MHz
     - 58.75 MHz
     - 0.17 %
   * - ff_cold
     - 11.926 dB
     - 134.12 MHz
     - 128.74 MHz
     - 4.18 %

The switched network was first run through the bench with the core and the feedback network on their schematics (``signoff sim signoff/pirbb.toml model --corner tt,ss_cold,ss_hot,ff_cold --schematic -j 2``), because the core's layout did not yet follow the new stage-1 and stage-2 sizes. Both the model and the transistors are on the schematic here:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model gain, 12 / 18 dB
     - Model bandwidth, 12 / 18 dB
     - Transistor bandwidth, 12 / 18 dB
     - Error, 12 / 18 dB
   * - tt
     - 11.911 / 17.884 dB
     - 91.65 / 42.97 MHz
     - 90.47 / 43.78 MHz
     - 1.30 / 1.84 %
   * - ss_cold
     - 11.924 / 17.893 dB
     - 97.71 / 45.92 MHz
     - 96.88 / 46.97 MHz
     - 0.86 / 2.24 %
   * - ss_hot
     - 11.865 / 17.817 dB
     - 63.56 / 30.77 MHz
     - 63.73 / 31.42 MHz
     - 0.26 / 2.09 %
   * - ff_cold
     - 11.948 / 17.935 dB
     - 140.44 / 65.69 MHz
     - 136.05 / 66.67 MHz
     - 3.23 / 1.47 %

The transistors' own gain at ss_hot was 11.835 and 17.799 dB in the same runs. A copy with the 12 dB tap moved from four units to three, run the same way at tt and ss_hot, gave a model gain of 9.568 and 9.559 dB at 12 dB (transistors 9.533 and 9.511 dB) and left the 18 dB figures unchanged.

The cubic came out between -0.030 (ff_cold) and -0.065 (ss_hot) per square volt, compressive at every corner, with a phase of -39 to -42 deg in the ratio of the harmonics (see the section on intermodulation), and the differential clipping levels between 1.00 V (ss_hot) and 1.26 V (ff_cold). The short_feedback patch, run once on a copy through the same bench at tt and ss_hot, moved the model's gain to 9.40 and 9.35 dB, and the fault entry short_feedback_model, which planted it at every corner, failed the row model_gain in the same run. Its successor since the network was drawn is wrong_12db_tap_model (section Second gain setting).
Intermodulation
---------------

``make multitone`` drives the real-number model in Verilator (model/pirbb_multitone_tb.sv, run by benches/model/multitone.py) and writes model/multitone_record.txt. The source carries 16 tones from 1.005 to 24.965 MHz, each on an odd multiple of 5 kHz, so the 200 us record holds whole periods and needs no window. Odd bins keep every second-order product off the third-order ones, and each tone is moved from an even spacing to the nearest bin on which no third-order product of the set lands. The phases are drawn from MULTITONE_PHASE_SEED (20261225). After 2 us of settling at the 5 ps step, the differential output is written every 1 ns. The source is scaled, and the run repeated, until the peak-to-peak differential output of the composite on those samples is 0.6 V within 0.5 percent. The third-order products include the tones' own third harmonics, and the figures are defined as follows:

- im3_dbc is the strongest third-order product up to 25 MHz against the mean tone power.
- im3_total_dbc is the power of all third-order products up to 25 MHz against the power of all tones.
- The worst product is the strongest third-order product anywhere in the record, in band or above it.

The record was written by ``make multitone``, on the parameters that ``make model`` fitted at tt to the extracted core.

.. list-table:: Model under 16 tones at tt
   :header-rows: 1

   * - Figure
     - Value
   * - im3_dbc
     - -86.12 dBc at 20.135 MHz
   * - im3_total_dbc
     - -81.11 dBc
   * - Worst product
     - -82.66 dBc at 29.795 MHz
   * - Strongest other line up to 75 MHz
     - -138.45 dBc

``make twotone`` runs the same comparison at two tones on the transistors and on the model. Its first step is ``signoff sim records/pirbb_twotone.toml twotone --corner tt --schematic -j 1``, which runs benches/twotone.sp with 9 and 11 MHz from the hd3 bench's 50 Ohm sources into its 1 pF loads, at 0.5999 Vppd of composite output. The configuration stays outside signoff/, so CI does not run it. The last microsecond of a 3 us transient holds both tones whole, and benches/intermod.py measures it as it measures the model's record. One-off runs of the deck with a 50 ps time step and with 4 us of settling, both at 0.5981 Vppd, gave the same im3_dbc (-76.36 dBc) and im3_total_dbc as the deck itself at that level. The model then ran the same tones in sine phase, levelled to 0.6 Vppd. The model's column below comes from the second step of ``make twotone`` (benches/model/multitone.py with ``--tones-mhz 9,11``), run again on the parameters of ``make model`` after the cubic was changed as the next paragraph describes.

The first fitted cubic took the real part of the ratio of the harmonics, and the model then gave -83.69 dBc of HD3 at 2 MHz against -81.52 dBc from the hd3 deck on the extracted core. The ratio has a phase of -39 deg at tt, because the transistors' distortion is not a single memoryless cubic at the output. The cubic now keeps the ratio's magnitude and the sign of its real part, and the model gives -81.43 dBc at 2 MHz (benches/model/multitone.py with the lone tone ``--tones-mhz 2``, whose only third-order product is its harmonic). The model bench prints the phase as cubic_phase_deg.

.. list-table:: Two tones at 9 and 11 MHz, tt
   :header-rows: 1

   * - Product
     - Transistors (dBc)
     - Model (dBc)
     - Model minus transistors (dB)
   * - 7 MHz (2f1 - f2)
     - -79.32
     - -82.42
     - -3.10
   * - 13 MHz (2f2 - f1), im3_dbc
     - -76.30
     - -77.18
     - -0.88
   * - 27 MHz (3f1)
     - -87.70
     - -80.56
     - +7.14
   * - 29 MHz (2f1 + f2)
     - -78.42
     - -70.51
     - +7.91
   * - 31 MHz (f1 + 2f2)
     - -78.57
     - -70.00
     - +8.57
   * - 33 MHz (3f2)
     - -88.09
     - -79.03
     - +9.06

That table is from the core before the second gain setting. After it, ``make twotone PARAMS=`` with the tt parameters of ``make model`` (model fitted to the extracted core and network) gave the following, with the transistors at 0.6055 Vppd and the model at 0.6 Vppd. The model now sits 3.2 dB below the transistors at 13 MHz and 5.2 dB below at 7 MHz, and is still 6 to 8 dB high above the band, so the in-band agreement is worse than before. The cubic is fitted at 2 MHz from a single tone and cannot follow the distortion's frequency dependence.

.. list-table:: Two tones at 9 and 11 MHz, tt, after the second gain setting
   :header-rows: 1

   * - Product
     - Transistors (dBc)
     - Model (dBc)
     - Model minus transistors (dB)
   * - 7 MHz (2f1 - f2)
     - -80.69
     - -85.84
     - -5.15
   * - 13 MHz (2f2 - f1), im3_dbc
     - -77.32
     - -80.54
     - -3.22
   * - 27 MHz (3f1)
     - -89.89
     - -83.79
     - +6.10
   * - 29 MHz (2f1 + f2)
     - -80.63
     - -73.68
     - +6.95
   * - 31 MHz (f1 + 2f2)
     - -80.85
     - -73.13
     - +7.72
   * - 33 MHz (3f2)
     - -90.47
     - -82.13
     - +8.34

In that first comparison the model's im3_dbc was 0.9 dB below the transistors' in band, and its weaker product at 7 MHz 3.1 dB low. The transistors ran on the schematic and the model on parameters from the extracted core, whose HD3 at 2 MHz is 0.3 dB worse than the schematic's. Above the band the model was 7 to 9 dB high at every product, and is 6 to 8 dB high in the later one. Its only nonlinearity is one memoryless cubic at the output, fitted at 2 MHz, and the loop holds that cubic down only by its gain at the product's frequency, which falls above the band. A difference there is therefore expected. The transistors' products above 25 MHz, however, stay 2 to 12 dB below their in-band product, and this check does not explain a difference of that size, so it is recorded as a miss of the model above the band. The multitone record's worst product (29.795 MHz) lies in that range and overstates the transistors for the same reason.

The I and Q pair
----------------

Shared references
~~~~~~~~~~~~~~~~~

Two channels wired from the leaf cells, each with its own bias, differ as two chips' channels would, because every instance draws its own mismatch. With each core mirroring its tail from its own reference the tails differed by 3.4 percent sigma and the image rejection fell under 40 dB in about one sample in four (review Q1). pirbb_iq therefore joins the tail gate nbias and the sink gate ib_out of the two channels. The first two-channel bench on the schematic leaves (benches/iq_tails.sp, 50 fixed seeds at tt) still gave 0.717 percent sigma between the tails with M5 at 250 um2, over the 0.7 percent that the phase budget leaves to the tails. M5, its reference, its cascode and the load-bias leg were redrawn at four times the area with the same W/L and finger count (5 um by 2 um fingers), which gave 0.372 percent on the same bench and 0.29 percent in the last ``signoff run`` (iq_tail_difference). The sinks, which already share ib_out, differ by 0.36 to 0.46 percent sigma.

The replica and CMFB references (ib_rep, ib_cm) stay apart. With iref_q 5 percent above iref_i the I-to-Q phase at 25 MHz moves by 0.012 to 0.040 deg over the corners and settings (iq_iref_imbalance, extracted), against 0.05 deg allowed, so they do not matter for the match. With nbias left apart the same imbalance moves the Q tail alone, which the fault unjoined_tail plants.

In the first whole run, 3 of the 100 pair runs of iq (samples 40, 44 and 45 at 12 dB) and 4 of the 50 runs of iq_tails reached their operating point only through ngspice's transient fallback after gmin and source stepping failed, and signoff noted it. Their figures lay inside the spread of the others. signoff/pirbb.toml now gives ngspice rshunt=1e12, 1 TOhm from every node to ground, so the nodes that Magic's extraction leaves with capacitors alone (the resistor bodies' substrate capacitance) have a DC path. The next whole run, with the same seeds, had no fallback, and every row's figure agreed with the first run's to the five digits that signoff prints. It did not make the operating points faster: each still takes dynamic gmin stepping.

Gain centring and the larger units
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pair's gain match is set by the feedback units, because the differential gain is the mean of two half circuits' ratios (review Q5). Two channels on the schematic leaves with the 2 um by 7.5 um unit gave 0.040 and 0.037 dB sigma at 1 MHz over 40 samples, over the 0.033 dB budget. The unit is now 2.8 um by 10.5 um (1.96 times the area), which gave 0.029 and 0.027 dB on the same deck.

The Rf units are 10.68 um long, 1.7 percent longer than Rin, with the same width and heads, to centre both settings against the loop-gain error. The network's design ratios are 4 (Rf + Rs)/(Rin + Rs) = 4.064 and 8.127 with the switch resistance Rs of 55 Ohm at tt, and the extracted network gives 4.0634 and 8.1269 (signoff/pirbb_fbnet.toml). The gain now spans 11.981 to 12.072 dB and 17.948 to 18.066 dB over the corners, against 11.847 to 11.94 dB and 17.814 to 17.93 dB before, and 17.919 dB at fast process, 85 C and 1.08 V. The larger units cost 0.2 deg of phase margin at 12 dB and ff_cold (60.19 deg against 60.35 deg).

Input common mode
~~~~~~~~~~~~~~~~~

The mixer in front may leave its common mode 50 mV off vcm. The PMOS switches on the summing nodes see that in their on resistance: at ss_cold Sin is 165 Ohm with the input 50 mV low and 74 Ohm with it 50 mV high (input_cm bench in the last ``signoff run``, extracted). S4 and S8 move with it (632 and 1291 Ohm at the low input), because they share Sin's well and terminal levels, so the ratio holds and the gain moves by 0.056 dB at most there (input_cm rows).

Gain change glitch
~~~~~~~~~~~~~~~~~~

gain_change_excursion reads the output beyond the new envelope, which at a step down is the old envelope's size whatever happens at the edge. gain_change_glitch fits the old tone over the microsecond before each edge and reads the output beyond the larger of the two envelopes. Its first whole run printed 0.04 mV, and signoff took a figure that small for one printed without its unit's prefix. A clean edge stays inside both envelopes, so the figure is now zero unless the output goes beyond them, and the bench lists it in as_printed.

Drawn bias and CMFB
~~~~~~~~~~~~~~~~~~~

Both cells lost their cparasitic wire loads, which LVS refuses as ideal elements, and passed DRC and LVS on their first drawing. The bias's extraction puts 670 fF of wiring on its nets (169 fF on vbp and 35 to 40 fF on each output, against the old estimates of 10 fF), and its outputs stay within 0.76 percent of iref at every corner (bias_current_error, extracted). Its bench held each output at the level that the amplifier gives it, read from a schematic run at tt. ngspice's ``meas avg`` over a window beyond the end of a run prints 0 instead of failing, so the window lies inside the run, where a lost current reads as an error of 100 percent.

The drawn CMFB keeps its DC gain from the output common mode to vcmfb at -0.507 to -0.550 (cmfb_cm_gain), because the extraction adds only capacitance. Magic puts each resistor body's capacitance to the substrate on a node of its own that only capacitors reach (about 25 fF for each sense resistor), as it does in the feedback network, so that capacitance hangs on no circuit node in the extracted netlist.

The planted fault cmfb_sign patched only cells/pirbb_cmfb.spice. Once the CMFB was drawn, the benches simulated its layout and the fault went uncaught by both its rows in the first whole run. The patch now swaps the error pair's gates in layout/pirbb_cmfb.tcl as well, and the fault's build redraws the CMFB.

Run time
~~~~~~~~

Each extracted pair run at first took about 35 s, because the bench ran an operating point for the gain setting and an .ac run for each of the three frequencies, and every .ac solved the operating point again. One .ac sweep from 1 to 25 MHz in 1 MHz steps holds all three frequencies, and the gain setting is read from the gsel source's own value, which leaves one operating point and about 13 s a run. Of a run by hand, reading the netlist takes about 2.8 s, the operating point with its gmin stepping 4.6 s and the sweep 1 s. More Newton iterations, noopiter and the KLU solver each changed that by under a second.

The whole sign-off of signoff/pirbb.toml keeps about 7.8 of the 8 cores busy for 15 minutes, and then runs its nine faults at once, each on one core. q_gsel_low was first aimed at iq_gain_mismatch_18db, which it fails (-6.05 dB as mean and three sigma, against at most 0.099 dB). Its 50 samples, one after another, took 8 minutes, longer than every other fault. It is now aimed at iq_function_18db, on the same bench at four nominal corners, which it fails as well, because Q stays at 12 dB. The datasheet's HD3 sweeps run side by side, the tests and the drawn cells' own sign-offs run beside the whole amplifier's, a fault's build redraws only the cell that its patch touches, and the multitone record takes the model parameters that the sign-off fitted at tt.

Bench notes
-----------

ngspice's ``meas`` does not work on a noise analysis, so the noise bench runs .noise at 1 MHz alone and divides the output density by the gain from the pins of an .ac run. One rppd unit was checked to make its thermal noise in .noise (tests/test_kit.py, 4.08 nV/rtHz for 1004 Ohm at 27 C).
