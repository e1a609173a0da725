.. Written by datasheet/build_datasheet.py (make datasheet) from build/signoff/pirbb, build/signoff/pirbb_core, the model's records
   and the script's own sweeps. Edit the script, not this file.

pirbb datasheet
===============

pirbb is the I-channel baseband amplifier of a direct-conversion receiver on IHP SG13G2. It is a fully differential inverting amplifier with a closed-loop gain of 4 (12 dB) and at least 25 MHz of bandwidth, and it drives the channel ADC. Its core is a two-stage Miller OTA. The nulling resistor of each Miller branch is a triode PMOS whose gate is set by a replica of the output device, so the left-half-plane zero stays on the output pole over process, supply and temperature. Every device is a kit device: sg13_lv MOS, rppd resistors and cap_cmim capacitors.

The figures in this datasheet are read from the last run of ``signoff/pirbb.toml`` (``build/signoff/pirbb``), from the last run of ``signoff/pirbb_core.toml`` (``build/signoff/pirbb_core``), from the model's records and from a short HD3 sweep that ``make datasheet`` runs itself. Every bench that instantiates pirbb_core simulates Magic's extraction of the drawn core, while the bias, the CMFB and the feedback network stay schematics, which is why signoff's own table says "met on the schematic" for every row. This datasheet names the netlist of each row from the run folder that made it instead: a folder whose cells.spice holds the extracted pirbb_core counts as the extracted core, any other deck as the schematic, a command that reads the core's GDS as the drawn core, and a run of the model bench as the model.

Block diagram
-------------

The amplifier contains five blocks and the feedback network. Stage 1, stage 2 and the replica bias form the drawn core, pirbb_core.

::

                            Rf, 4 kOhm rppd per side
               +------------------/\/\/\/\-------------------+
               |                                             |
               |     +-------------+  o1p  +--------------+  |
    inp --/\/\-+---->| stage 1     |------>| stage 2      |--+--> outp
    inn --/\/\-+---->| NMOS input  |------>| PMOS CS      |--+--> outn
      Rin, 1 kOhm    | PMOS loads  |  o1n  | Cc cap_cmim  |  |    1 pF each
      rppd per side  +-------------+       | Rz triode    |  |
                           ^ vcmfb         | PMOS         |  |
                           |               +--------------+  |
                           |                  ^ vgz, vb  | ro, sc
                           |               +--------------+  |
                           |               | replica bias |  |
                           |               | of Rz        |  |
                           |               +--------------+  |
                     +-------------+                         |
    vcm ------------>| CMFB        |<------------------------+
                     | resistive   |
                     | output sense|
                     +-------------+

    iref ----------->[ bias distribution ]--> ib_tail, ib_out, ib_rep, ib_cm

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Cell
     - Contents
   * - bias distribution
     - pirbb_bias
     - cascoded NMOS reference for iref and cascoded PMOS mirrors of 10 uA to every block
   * - stage 1
     - pirbb_core (pirbb_stage1)
     - NMOS input pair with PMOS loads, a quarter of each load on vcmfb
   * - stage 2
     - pirbb_core (pirbb_stage2)
     - PMOS common-source M6 with NMOS sinks, Miller capacitor Cc (cap_cmim) in series with the triode-PMOS nulling resistor M8
   * - replica bias of Rz
     - pirbb_core (pirbb_rzbias)
     - replica of M6 and M8 whose loop holds vb at the o1 level and sets the gate of M8 (vgz)
   * - CMFB
     - pirbb_cmfb
     - resistive sense of the outputs with bypass capacitors, degenerated NMOS error pair, vcmfb diode
   * - feedback network
     - pirbb_fbnet
     - Rin of one 1 kOhm rppd unit and Rf of four units per side

Ports and supply
----------------

The reference current and the common-mode reference must be supplied from outside. The outputs sit at vcm, and outp - outn is -4 times inp - inn.

.. list-table:: Ports of cells/pirbb.spice
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``
     - supply
     - positive supply, 1.08 to 1.32 V
   * - ``vss``
     - supply
     - ground
   * - ``inp``
     - input
     - positive input, DC-coupled at vcm, driven from 50 Ohm with 100 ps edges
   * - ``inn``
     - input
     - negative input, DC-coupled at vcm, driven from 50 Ohm with 100 ps edges
   * - ``outp``
     - output
     - positive output at vcm, drives 1 pF
   * - ``outn``
     - output
     - negative output at vcm, drives 1 pF
   * - ``iref``
     - input
     - reference current of 10 uA, pushed into the pin from outside and sunk by pirbb
   * - ``vcm``
     - input
     - common-mode reference of 0.65 V from outside, gate load only

Operating conditions
--------------------

pirbb operates from 1.08 to 1.32 V and from -40 to 85 C. Each input is driven from 50 Ohm with 100 ps edges, and each output drives 1 pF. Every row is judged at the corners below unless it names its own.

.. list-table:: Corners of signoff/pirbb.toml
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 1.2
     - 27
     - typ, typ, typ
   * - ss_cold
     - ss
     - 1.08
     - -40
     - wcs, wcs, wcs
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs, wcs, wcs
   * - ff_cold
     - ff
     - 1.32
     - -40
     - bcs, bcs, bcs

.. list-table:: Rows with their own corners or conditions
   :header-rows: 1

   * - Row
     - Corners
     - Conditions
     - Reason
   * - ``power``
     - tt
     - none
     - the specification states supply power at 1.2 V and 27 C only
   * - ``function_typical``
     - tt
     - none
     - the whole circuit is first shown to amplify at the typical corner alone
   * - ``gain_fast_hot_low``
     - ff_cold
     - temp = 85, vdd = 1.08
     - fast process at 85 C and 1.08 V gives the stage-1 loads their least headroom
   * - ``bandwidth_fast_hot_low``
     - ff_cold
     - temp = 85, vdd = 1.08
     - fast process at 85 C and 1.08 V gives the stage-1 loads their least headroom
   * - ``phase_margin_fast_hot_low``
     - ff_cold
     - temp = 85, vdd = 1.08
     - fast process at 85 C and 1.08 V gives the stage-1 loads their least headroom
   * - ``replica_headroom_fast_hot_low``
     - ff_cold
     - temp = 85, vdd = 1.08
     - fast process at 85 C and 1.08 V is the crossing that the locked corners leave out
   * - ``replica_headroom_mismatch``
     - ss_cold, ss_hot
     - none
     - the replica is tightest at slow process and low supply
   * - ``zero_placement_mismatch``
     - tt
     - none
     - mismatch is judged at the typical corner

Results on the extracted core
-----------------------------

These rows come from run folders whose cells.spice holds the extracted pirbb_core, with the bias, the CMFB and the feedback network on their schematics, and from the drawn core's GDS. Typical is the tt value, and the worst is the value nearest its limit. The figure of merit is the closed-loop gain at tt (3.918 V/V) times the least bandwidth (58.75 MHz) times 1 pF over the power at tt.

.. list-table:: Extracted core and drawn core
   :header-rows: 1

   * - Row
     - Description
     - Limit
     - Least
     - Typical (tt)
     - Greatest
     - Unit
     - Worst at
     - Status
     - Run (worst)
   * - ``gain``
     - closed-loop gain at 1 MHz from the input pins to the outputs, extracted core
     - 11.7 to 12.3 dB
     - 11.799
     - 11.86
     - 11.912
     - dB
     - ss_hot
     - met
     - ``build/signoff/pirbb/spec/ac/ss_hot`` of ``signoff/pirbb.toml``
   * - ``bandwidth``
     - closed-loop -3 dB bandwidth, extracted core
     - at least 25 MHz
     - 58.752
     - 83.473
     - 128.74
     - MHz
     - ss_hot
     - met
     - ``build/signoff/pirbb/spec/ac/ss_hot`` of ``signoff/pirbb.toml``
   * - ``phase_margin``
     - differential loop phase margin with the feedback network in place, extracted core
     - at least 55 deg
     - 67.784
     - 72.835
     - 76.34
     - deg
     - ff_cold
     - met
     - ``build/signoff/pirbb/spec/loop/ff_cold`` of ``signoff/pirbb.toml``
   * - ``hd3``
     - third harmonic at 0.6 Vppd output and 2 MHz
     - at most -45 dBc
     - -86.024
     - -81.523
     - -74.029
     - dBc
     - ss_hot
     - met
     - ``build/signoff/pirbb/spec/hd3/ss_hot`` of ``signoff/pirbb.toml``
   * - ``noise``
     - input-referred noise density at 1 MHz from .noise, feedback network included, source excluded
     - at most 14 nV/rtHz
     - 7.544
     - 9.4853
     - 11.304
     - nV/rtHz
     - ss_hot
     - met
     - ``build/signoff/pirbb/spec/noise/ss_hot`` of ``signoff/pirbb.toml``
   * - ``offset``
     - input-referred offset before trim, fixed-seed mismatch at typical
     - sigma at most 3 mV
     - 0.80934
     - 0.80934
     - 0.80934
     - mV
     - tt, sigma of 50 samples
     - met
     - ``build/signoff/pirbb/spec/offset/tt_sample_1`` to ``tt_sample_50`` of ``signoff/pirbb.toml``
   * - ``power``
     - supply power at 1.2 V and 27 C
     - at most 3.2 mW
     - 1.4995
     - 1.4995
     - 1.4995
     - mW
     - tt
     - met
     - ``build/signoff/pirbb/spec/power/tt`` of ``signoff/pirbb.toml``
   * - ``function_typical``
     - settled gain of a differential input step through the whole circuit
     - 11.7 to 12.3 dB
     - 11.857
     - 11.857
     - 11.857
     - dB
     - tt
     - met
     - ``build/signoff/pirbb/spec/step/tt`` of ``signoff/pirbb.toml``
   * - ``function``
     - settled gain of a differential input step through the whole circuit
     - 11.7 to 12.3 dB
     - 11.794
     - 11.857
     - 11.909
     - dB
     - ss_hot
     - met
     - ``build/signoff/pirbb/spec/step/ss_hot`` of ``signoff/pirbb.toml``
   * - ``cmfb_phase_margin``
     - common-mode feedback loop phase margin
     - at least 45 deg
     - 65.285
     - 68.218
     - 70.653
     - deg
     - ff_cold
     - met
     - ``build/signoff/pirbb/spec/cmloop/ff_cold`` of ``signoff/pirbb.toml``
   * - ``startup``
     - time from the supply ramp to the replica bias settling within 1 percent
     - at most 10 us
     - 2.2183
     - 2.5991
     - 2.5991
     - us
     - tt
     - met
     - ``build/signoff/pirbb/spec/startup/tt`` of ``signoff/pirbb.toml``
   * - ``bandwidth_stretch``
     - closed-loop -3 dB bandwidth, extracted core
     - at least 40 MHz
     - 58.752
     - 83.473
     - 128.74
     - MHz
     - ss_hot
     - met (stretch)
     - ``build/signoff/pirbb/spec/ac/ss_hot`` of ``signoff/pirbb.toml``
   * - ``hd3_stretch``
     - third harmonic at 0.6 Vppd output and 2 MHz
     - at most -55 dBc
     - -86.024
     - -81.523
     - -74.029
     - dBc
     - ss_hot
     - met (stretch)
     - ``build/signoff/pirbb/spec/hd3/ss_hot`` of ``signoff/pirbb.toml``
   * - ``gain_fast_hot_low``
     - closed-loop gain at 1 MHz, fast process, 85 C, 1.08 V
     - 11.7 to 12.3 dB
     - 11.779
     - none
     - 11.779
     - dB
     - ff_cold temp=85 vdd=1.08
     - met
     - ``build/signoff/pirbb/spec/ac/ff_cold_temp_85_vdd_1.08`` of ``signoff/pirbb.toml``
   * - ``bandwidth_fast_hot_low``
     - closed-loop -3 dB bandwidth, fast process, 85 C, 1.08 V
     - at least 25 MHz
     - 81.431
     - none
     - 81.431
     - MHz
     - ff_cold temp=85 vdd=1.08
     - met
     - ``build/signoff/pirbb/spec/ac/ff_cold_temp_85_vdd_1.08`` of ``signoff/pirbb.toml``
   * - ``phase_margin_fast_hot_low``
     - differential loop phase margin, fast process, 85 C, 1.08 V
     - at least 55 deg
     - 72.725
     - none
     - 72.725
     - deg
     - ff_cold temp=85 vdd=1.08
     - met
     - ``build/signoff/pirbb/spec/loop/ff_cold_temp_85_vdd_1.08`` of ``signoff/pirbb.toml``
   * - ``own_lu_b``
     - N+ areas of the drawn core with a part farther than 20 um from a substrate tie, by the project's own rule script
     - at most 0
     - 0
     - 0
     - 0
     -
     - tt
     - met
     - ``build/signoff/pirbb/spec/rules/tt`` of ``signoff/pirbb.toml``
   * - ``own_metal_space``
     - wide-metal spacing violations of the drawn core, by the project's own rule script
     - at most 0
     - 0
     - 0
     - 0
     -
     - tt
     - met
     - ``build/signoff/pirbb/spec/rules/tt`` of ``signoff/pirbb.toml``
   * - ``overload_recovery``
     - time from the end of a 1 us input overload at eight times full scale until the output is within 6 mV and vgz within 1 percent of their final values
     - at most 1000 ns
     - 34.6
     - 48.598
     - 200.41
     - ns
     - ss_cold
     - met
     - ``build/signoff/pirbb/spec/overload/ss_cold`` of ``signoff/pirbb.toml``
   * - ``core_loop_gain``
     - low-frequency return ratio of the differential loop, the extracted core's open-loop gain into its real load times the feedback factor
     - at least 30 dB
     - 32.295
     - 34.92
     - 37.877
     - dB
     - ss_hot
     - met
     - ``build/signoff/pirbb_core/spec/loop/ss_hot`` of ``signoff/pirbb_core.toml``
   * - ``supply_current``
     - supply current at 1.2 V and 27 C, printed by the power bench as supply_ma
     - none
     - 1.2496
     - 1.2496
     - 1.2496
     - mA
     - tt
     - no limit
     - ``build/signoff/pirbb/spec/power/tt`` of ``signoff/pirbb.toml``
   * - ``figure_of_merit``
     - gain times least bandwidth times load over power
     - none
     - 153.49
     - 153.49
     - 153.49
     - MHz pF/mW
     - ss_hot
     - no limit
     - ``build/signoff/pirbb/spec/ac/ss_hot`` of ``signoff/pirbb.toml``, ``build/signoff/pirbb/spec/power/tt``
   * - ``core_area``
     - area of the drawn pirbb_core
     - none
     - 15794
     - 15794
     - 15794
     - um2
     -
     - no limit
     - ``build/signoff/pirbb_core/report.json`` of ``signoff/pirbb_core.toml``
   * - ``drc``
     - DRC of the drawn core, the kit's KLayout deck
     - pass
     -
     - no violation
     -
     -
     -
     - met
     - ``build/signoff/pirbb_core/report.json`` of ``signoff/pirbb_core.toml``
   * - ``lvs``
     - LVS of the drawn core against cells/pirbb_core.spice
     - pass
     -
     - 44 devices and 10 ports match
     -
     -
     -
     - met
     - ``build/signoff/pirbb_core/report.json`` of ``signoff/pirbb_core.toml``
   * - ``pex``
     - wiring extracted from the drawn core
     - pass
     -
     - 1314 fF and 0 resistors of wiring in build/signoff/pirbb_core/netlists/pirbb_core.spice
     -
     -
     -
     - met
     - ``build/signoff/pirbb_core/report.json`` of ``signoff/pirbb_core.toml``

.. figure:: plots/closed_loop.png
   :width: 90%

   Closed-loop response at every corner, extracted core. Written by datasheet/plots.py from closed_loop.txt in ``build/signoff/pirbb/spec/ac/*`` (signoff/pirbb.toml).

.. figure:: plots/loop_gain.png
   :width: 90%

   Return ratio of the differential and common-mode loops, each at its corner of least phase margin: differential at ff_cold (``build/signoff/pirbb/spec/loop/ff_cold``), common mode at ff_cold (``build/signoff/pirbb/spec/cmloop/ff_cold``), extracted core. Written by datasheet/plots.py with benches/loopgain.py from the Tian probe files of those folders (signoff/pirbb.toml).

.. figure:: plots/noise.png
   :width: 90%

   Input-referred noise density at every corner, extracted core. Written by datasheet/plots.py from noise_density.txt in ``build/signoff/pirbb/spec/noise/*`` (signoff/pirbb.toml).

.. figure:: plots/step.png
   :width: 90%

   Differential output for a 40 mV step on inp at every corner, extracted core. Written by datasheet/plots.py from step_wave.txt in ``build/signoff/pirbb/spec/step/*`` (signoff/pirbb.toml).

.. figure:: plots/hd3.png
   :width: 90%

   HD3 at 2 MHz against output amplitude at tt, extracted core. The deck of ``build/signoff/pirbb/spec/hd3/tt`` (signoff/pirbb.toml) was run again by datasheet/hd3_sweep.py in ``build/datasheet/hd3`` with input peaks of 10, 20, 40.2, 60, 80, 100 mV per side. Written by datasheet/plots.py.

.. figure:: plots/offset.png
   :width: 90%

   Input-referred offset of the 50 mismatch samples at tt, extracted core. Written by datasheet/plots.py from vos_mv in ``build/signoff/pirbb/spec/offset/tt_sample_1`` to ``tt_sample_50`` of ``signoff/pirbb.toml``.

.. figure:: pirbb_core_layout.png
   :width: 90%

   The drawn core, 15794 um2 in ``build/signoff/pirbb_core/report.json``. Written by layout/plot_layout.py (make picture) from build/layout/pirbb_core.gds.

Results on the schematic
------------------------

These benches wire the core's leaf cells from their own schematics, so that they can probe devices by name. They do not see the drawn core's wiring.

.. list-table:: Schematic
   :header-rows: 1

   * - Row
     - Description
     - Limit
     - Least
     - Typical (tt)
     - Greatest
     - Unit
     - Worst at
     - Status
     - Run (worst)
   * - ``startup_tail_margin``
     - tail current over fixed-load current with the OTA inputs at 0.52 V, o1 high and the CMFB loads off
     - at least 1.2
     - 1.3855
     - 1.3891
     - 1.4059
     -
     - ff_cold
     - met
     - ``build/signoff/pirbb/spec/latch/ff_cold`` of ``signoff/pirbb.toml``
   * - ``replica_loop_phase_margin``
     - phase margin of the replica loop that holds vb at the o1 level, probed at vb
     - at least 60 deg
     - 83.984
     - 95.124
     - 96.319
     - deg
     - ff_cold
     - met
     - ``build/signoff/pirbb/spec/rzloop/ff_cold`` of ``signoff/pirbb.toml``

Results of the model
--------------------

These rows come from the model bench, which runs the real-number model at each corner in Icarus and Verilator and compares its bandwidth with the transistors at the same corner.

.. list-table:: Model
   :header-rows: 1

   * - Row
     - Description
     - Limit
     - Least
     - Typical (tt)
     - Greatest
     - Unit
     - Worst at
     - Status
     - Run (worst)
   * - ``model_bandwidth``
     - model -3 dB bandwidth against the transistors at the same corner
     - at most 10 %
     - 0.17044
     - 1.5852
     - 4.1841
     - \%
     - ff_cold
     - met
     - ``build/signoff/pirbb/spec/model/ff_cold`` of ``signoff/pirbb.toml``
   * - ``model_gain``
     - closed-loop gain at 1 MHz of the real-number model, fitted to the blocks at the same corner
     - 11.7 to 12.3 dB
     - 11.824
     - 11.88
     - 11.926
     - dB
     - ss_hot
     - met
     - ``build/signoff/pirbb/spec/model/ss_hot`` of ``signoff/pirbb.toml``

.. list-table:: Model figures by corner, from command.log of each model run folder
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - gain_db
     - 11.88
     - 11.893
     - 11.824
     - 11.926
   * - bw_mhz
     - 84.796
     - 90.677
     - 58.852
     - 134.12
   * - transistor_bw_mhz
     - 83.472
     - 89.246
     - 58.752
     - 128.74
   * - bw_error_pct
     - 1.5852
     - 1.6032
     - 0.17044
     - 4.1841
   * - icarus_bw_mhz
     - 84.796
     - 90.677
     - 58.852
     - 134.12
   * - verilator_bw_mhz
     - 84.796
     - 90.677
     - 58.852
     - 134.12
   * - icarus_gain_db
     - 11.88
     - 11.893
     - 11.824
     - 11.926
   * - verilator_gain_db
     - 11.88
     - 11.893
     - 11.824
     - 11.926
   * - step_ps
     - 5
     - 5
     - 5
     - 5

The multitone record (``model/multitone_record.txt``) holds the intermodulation of 16 tones from 1.005 to 24.965 MHz at 0.6 Vppd out, simulated in Verilator 5.046.

.. list-table:: Multitone record
   :header-rows: 1

   * - Key
     - Value
   * - command
     - ``make multitone``
   * - seed_name
     - ``MULTITONE_PHASE_SEED``
   * - simulator
     - ``Verilator 5.046``
   * - seed
     - 20261225
   * - tones
     - 16
   * - low_mhz
     - 1.005
   * - high_mhz
     - 24.965
   * - record_us
     - 200
   * - step_ps
     - 5
   * - output_vppd
     - 0.6
   * - im3_dbc
     - -86.12
   * - worst_product_mhz
     - 29.795
   * - worst_product_dbc
     - -82.66

Replica headroom and zero placement
-----------------------------------

The replica headroom is the least VDS - vdss over every device of the replica stack, the output-stage replica and the replica's error amplifier. The zero placement is Rz gm6 / (1 + CL/Cc). These rows come from schematic runs.

.. list-table:: Replica rows
   :header-rows: 1

   * - Row
     - Description
     - Limit
     - Least
     - Typical (tt)
     - Greatest
     - Unit
     - Worst at
     - Status
     - Run (worst)
   * - ``replica_headroom``
     - least drain-source voltage beyond saturation over every device of the replica stack
     - at least 0 mV
     - 40.519
     - 140.58
     - 164.43
     - mV
     - ss_cold
     - met
     - ``build/signoff/pirbb/spec/headroom/ss_cold`` of ``signoff/pirbb.toml``
   * - ``replica_headroom_margin``
     - least VDS beyond vdss over the replica devices, with 20 mV kept for mismatch and extraction
     - at least 20 mV
     - 40.519
     - 140.58
     - 164.43
     - mV
     - ss_cold
     - met
     - ``build/signoff/pirbb/spec/headroom/ss_cold`` of ``signoff/pirbb.toml``
   * - ``replica_headroom_fast_hot_low``
     - replica headroom at fast process, 85 C, 1.08 V
     - at least 20 mV
     - 29.584
     - none
     - 29.584
     - mV
     - ff_cold temp=85 vdd=1.08
     - met
     - ``build/signoff/pirbb/spec/headroom/ff_cold_temp_85_vdd_1.08`` of ``signoff/pirbb.toml``
   * - ``replica_headroom_mismatch``
     - replica headroom of every one of 20 fixed-seed mismatch samples
     - every sample at least 0 mV
     - 35.448
     - none
     - 125.4
     - mV
     - ss_cold sample 18
     - met
     - ``build/signoff/pirbb/spec/headroom/ss_cold_sample_18`` of ``signoff/pirbb.toml``
   * - ``zero_placement``
     - Rz gm6 / (1 + CL/Cc) in the whole circuit, with Rz and gm6 from the operating point and CL from the output node's current balance
     - 0.9 to 1.1
     - 0.96254
     - 0.97886
     - 1.053
     -
     - ss_cold
     - met
     - ``build/signoff/pirbb/spec/zero/ss_cold`` of ``signoff/pirbb.toml``
   * - ``zero_placement_mismatch``
     - spread of Rz gm6 / (1 + CL/Cc) over 20 fixed-seed mismatch samples, sigma over mean
     - sigma/mean at most 0.03
     - 0.026009
     - 0.026009
     - 0.026009
     -
     - tt, sigma/mean of 20 samples
     - met
     - ``build/signoff/pirbb/spec/zero/tt_sample_1`` to ``tt_sample_20`` of ``signoff/pirbb.toml``

.. list-table:: Replica headroom and zero placement by corner
   :header-rows: 1

   * - Corner
     - Replica headroom (mV)
     - Zero placement
   * - tt
     - 140.58
     - 0.97886
   * - ss_cold
     - 40.519
     - 1.053
   * - ss_hot
     - 124.34
     - 0.96254
   * - ff_cold
     - 164.43
     - 1.0193
   * - ff_cold temp=85 vdd=1.08
     - 29.584
     - not a row

.. figure:: plots/headroom.png
   :width: 90%

   Replica headroom by corner, schematic. Written by datasheet/plots.py from rows replica_headroom_margin and replica_headroom_fast_hot_low of ``build/signoff/pirbb/spec/values.csv`` (signoff/pirbb.toml), with the limits of replica_headroom and replica_headroom_margin.

What was not run or not met
---------------------------

``make datasheet`` runs no sign-off itself. It reads the runs named above, which ended SIGNOFF PASS for ``signoff/pirbb.toml`` and SIGNOFF PASS for ``signoff/pirbb_core.toml``. The crossings beyond the locked corners (``make crossings``) are not part of those runs, so no figure here comes from them. The HD3 sweep is not a row and judges nothing.

Every row in the tables above is met.

signoff reports these checks as not applicable, or notes what they left out:

- ``signoff/pirbb.toml``, logic, liberty, arcs, reference: not applicable, no Liberty is given, and [[spec]] rows judge the model: pirbb is an analog amplifier: its rows judge transistor benches and a real-number SystemVerilog model, and it has no timing arcs for Liberty to describe
- ``signoff/pirbb.toml``, rebuilt: not applicable, no [[rebuilt]] view is listed
- ``signoff/pirbb.toml``, goals: not applicable, no [[goal]] has a bound
- ``signoff/pirbb_core.toml``, lef: not applicable, no block is handed over with a LEF
- ``signoff/pirbb_core.toml``, rebuilt: not applicable, no [[rebuilt]] view is listed
- ``signoff/pirbb_core.toml``, goals: not applicable, no [[goal]] has a bound
- ``signoff/pirbb_core.toml``, faults: not applicable, no [[fault]] is listed for this run
- ``signoff/pirbb_core.toml``, drc: density rules run only on cells with density = true
- ``signoff/pirbb_core.toml``, drc: antenna rules are not run
- ``signoff/pirbb_core.toml``, pex: wire resistance is extracted only where parasitics = "rc"

These cases lie outside the rows and were run outside CI. doc/design_notes.rst records them with their runs:

- The zero placement misses its window of 0.9 to 1.1 at two crossings beyond the locked corners, 0.867 at fast process, 85 C and 1.08 V and 1.135 with fast MOS and wcs passives (``make crossings``, section Crossings). No row covers these cases, and the main loop keeps its phase margin there.
- The zero-placement rows read the schematic of the core's leaves, which does not carry the drawn core's wiring. A one-off run with that wiring added as lumped capacitors gave 0.916 to 1.001 over the four corners (section Tracking of the nulling resistor).
- The model's intermodulation is a miss above the band. In a two-tone check at 9 and 11 MHz at tt (``make twotone``, section Intermodulation) the model's products above 25 MHz are 7 to 9 dB higher than the transistors', and its in-band product is 0.9 dB lower.
- Antenna and density rules are not run on the drawn core, and the parasitic vertical PNP of the forward-biased wells of M8 and M10 is not in the device models, so no bench includes it.

The pending list, ``signoff/pending``, is empty: every row is met and every part of the specification is built.
