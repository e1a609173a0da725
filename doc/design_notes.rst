Design notes
============

These notes keep each design failure met while building the first cut, with its cause and its fix. Figures are from the schematic with the kit's cparasitic wire loads, from ``signoff sim`` or ``signoff run`` on signoff/pirbb.toml unless a block testbench is named.

Fixed-load current and the output common mode
---------------------------------------------

The first stage-1 bias fed the fixed-load PMOS diode from a plain NMOS mirror leg. That leg ran at about 0.65 V of drain voltage against 0.30 V at its reference, and channel-length modulation made it 25 percent hot (15.6 uA instead of 12.5 uA). The fixed loads then carried 116 uA of the 122 uA per side, and the CMFB had to turn its diode down to 5 uA. Because the error pair is degenerated on purpose (R5), that took 0.18 V of error, and the output common mode sat at 0.47 V at tt (step bench).

The fix puts the reference at the tail's drain voltage and the leg at the tail's source level. The reference is cascoded through a 25 kOhm rppd shift, and the leg carries one input-pair finger on each input, so its drain follows the tail node at every corner and input level. The output common mode is now 0.66 to 0.68 V over the four corners (step bench).

Operating point at ss_cold
--------------------------

A cascode on the leg with its gate on ib_tail, the first try at the fix above, made the operating point fail at ss_cold: gmin stepping and source stepping both failed and ngspice fell back to a transient operating point in every small-signal bench. The leg cascode was removed in favour of the input-pair replica, and no bench falls back any more.

Loop gain at ss_hot
-------------------

With a 0.5 um input pair the input devices' output conductance set the first-stage gain, and T0 at ss_hot was 31.6 dB (38) against the budget of 40. The pair is now 0.8 um long at the same gm/ID, which gives T0 = 32.6 dB (42.6) at ss_hot, and the phase margin at ff_cold stays at 69 deg.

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

Attempt 3 meets the row by a few millivolts only by giving up the fix of R1, so the committed sizes stay those of attempt 1, and the row stands on the pending list with its best figure of -41.5 mV. The plan's fallback, M8 on the output side of Cc with its replica referenced to vcm, is an architecture change that needs its own review.

Tracking of the nulling resistor
--------------------------------

``make sizing`` estimates Rz gm6/(1 + CL/Cc) from the tables at the four corners. It gives 1.009 at ss_hot to 1.148 at ss_cold, a drift of 13.7 percent against the plan's budget of 10 percent. The table assumes M9 at its nominal current, so the real figure at ss_cold is higher still. The loop bench shows no loss from it: the phase margin is 69 to 82 deg over the corners.

Crossings
---------

``make crossings`` runs the benches outside CI at the crossings that the ranges allow beyond the locked corners. Slow and cold is the ss_cold corner itself. At fast process, 85 C and 1.08 V, where the stage-1 loads have their least headroom, it gave 11.786 dB of gain, 79.9 MHz, 74.2 deg of phase margin with T0 = 32.0 dB (the least of all runs), 71.2 deg in the common-mode loop, -73.6 dBc of HD3, 10.45 nV/rtHz and a tail ratio of 1.377. The gain, bandwidth and phase margin there are also rows of signoff/pirbb.toml. With the passives against the transistors (crossings/pirbb_passives.toml: slow MOS at -40 C and 1.08 V with bcs passives, fast MOS at -40 C and 1.32 V with wcs passives) it gave a gain of 11.864 and 11.927 dB, 98.4 and 99.9 MHz, 78.7 and 71.9 deg, and 71.0 deg in the common-mode loop at both. The replica headroom there is -41.6 mV with slow MOS, as at ss_cold, and 312 mV with fast MOS.

Bench notes
-----------

ngspice's ``meas`` does not work on a noise analysis, so the noise bench runs .noise at 1 MHz alone and divides the output density by the gain from the pins of an .ac run. One rppd unit was checked to make its thermal noise in .noise (tests/test_kit.py, 4.08 nV/rtHz for 1004 Ohm at 27 C).
