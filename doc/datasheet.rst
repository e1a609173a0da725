.. Written by datasheet/build_datasheet.py (make datasheet) from build/signoff/pirbb, build/signoff/pirbb_core, build/signoff/pirbb_fbnet, the model's records
   and the script's own sweeps. Edit the script, not this file.

pirbb datasheet
===============

pirbb is the I-channel baseband amplifier of a direct-conversion receiver on IHP SG13G2. It is a fully differential inverting amplifier that drives the channel ADC. Its closed-loop gain is 4 (12 dB) with gsel low and 8 (18 dB) with gsel high, and its bandwidth must be at least 25 MHz at both settings. Its core is a two-stage Miller OTA. The nulling resistor of each Miller branch is a triode PMOS whose gate is set by a replica of the output device, so the left-half-plane zero stays on the output pole over process, supply and temperature. The gain is switched in the feedback network by PMOS switches on the summing nodes. Every device is a kit device: sg13_lv MOS, rppd resistors and cap_cmim capacitors.

The figures in this datasheet are read from the last runs of ``signoff/pirbb.toml`` (``build/signoff/pirbb``), ``signoff/pirbb_core.toml`` (``build/signoff/pirbb_core``) and ``signoff/pirbb_fbnet.toml`` (``build/signoff/pirbb_fbnet``), from the model's records and from a short HD3 sweep that ``make datasheet`` runs itself. signoff's own table says "met on the schematic" for every row of a configuration of kind models, so this datasheet names the netlist of each figure from the run folder that made it instead. A folder whose cells.spice holds the extracted pirbb_core and pirbb_fbnet counts as the extracted core and feedback network, one that holds the extracted pirbb_core alone as the extracted core, and one that holds the extracted pirbb_fbnet alone as the extracted feedback network, or as the schematic core with extracted feedback network where the deck also defines the core's leaves. Any other deck counts as the schematic. A command that reads a drawn cell's GDS counts as that drawn cell, and a run of the model bench as the model.

Block diagram
-------------

The amplifier contains five blocks and the feedback network. Stage 1, stage 2 and the replica bias form the core, pirbb_core. The drawn cells are the core and the feedback network, and the other blocks are schematics.

::

                 Rf, 4 or 8 kOhm rppd per side through S4 or S8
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
    gsel ----------->[ gsel buffer, skewed drivers ]--> gates of S4 and S8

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
     - Rin of one 1 kOhm rppd unit and an always-on PMOS switch per side, Rf a string of eight units per side whose tap after four units (S4) or eight (S8) is switched to the summing node, the gsel buffer and the skewed switch drivers

Ports and supply
----------------

You must supply the reference current and the common-mode reference from outside. The outputs sit at vcm, and outp - outn is -4 times inp - inn with gsel low and -8 times with gsel high.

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
   * - ``gsel``
     - input
     - gain select, 12 dB below 0.3 vdd and 18 dB above 0.7 vdd, gate load only

Operating conditions
--------------------

pirbb operates from 1.08 to 1.32 V and from -40 to 85 C. Each input is driven from 50 Ohm with 100 ps edges, and each output drives 1 pF. The testbenches drive gsel at gsel_level times vdd through 50 Ohm, with gsel_level = 0 unless a row sets it. The rows ``zero_placement_18db``, ``gain_18db``, ``bandwidth_18db``, ``phase_margin_18db``, ``hd3_18db``, ``noise_18db``, ``offset_18db`` and ``function_18db`` set gsel_level = 1 for 18 dB at every corner. Every other row is judged at the corners below unless the second table names its own corners or conditions.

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
     - Reason or purpose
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
   * - ``zero_placement_fast_hot_low``
     - ff_cold
     - temp = 85, vdd = 1.08
     - fast process at 85 C and 1.08 V pushes the drift of Rz gm6 and the capacitor corner the same way
   * - ``zero_placement_mismatch``
     - tt
     - none
     - mismatch is judged at the typical corner
   * - ``output_cm_error_mismatch``
     - tt
     - none
     - mismatch is judged at the typical corner
   * - ``power_18db``
     - tt
     - gsel_level = 1
     - the specification states supply power at 1.2 V and 27 C only
   * - ``gain_gsel_low``
     - every corner
     - gsel_level = 0.3
     - closed-loop gain at 1 MHz with gsel at 0.3 vdd, the highest legal low level
   * - ``gain_gsel_high``
     - every corner
     - gsel_level = 0.7
     - closed-loop gain at 1 MHz with gsel at 0.7 vdd, the lowest legal high level

Results at 12 dB and 18 dB
--------------------------

The table gives the figures of the specification at both settings, from ``signoff/pirbb.toml``. Typical is the tt value, and the worst is the value nearest its limit. The figure of merit is the closed-loop gain at tt as a ratio, times the least bandwidth, times the 1 pF load, over the supply power at tt. It is 187.7 MHz pF/mW at 12 dB and 181.45 MHz pF/mW at 18 dB. The supply power at tt is 1.4011 mW at 12 dB and 1.403 mW at 18 dB.

.. table:: Results at both gain settings

   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   | Figure                                  | 12 dB, gsel low                                                                                                                                                                                                      | 18 dB, gsel high                                                                                                                                                                                                                                                 |
   |                                         +--------------------+---------+--------------+----------+----------+-------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   |                                         | Limit              | Least   | Typical (tt) | Greatest | Status   | Netlist                             | Row and run (worst)                                                                                        | Limit              | Least   | Typical (tt) | Greatest | Status   | Netlist                             | Row and run (worst)                                                                                                                                    |
   +=========================================+====================+=========+==============+==========+==========+=====================================+============================================================================================================+====================+=========+==============+==========+==========+=====================================+========================================================================================================================================================+
   | closed-loop gain at 1 MHz (dB)          | 11.7 to 12.3 dB    | 11.847  | 11.894       | 11.935   | met      | extracted core and feedback network | ``gain`` at ss_hot, ``build/signoff/pirbb/spec/ac/ss_hot``                                                 | 17.76 to 18.36 dB  | 17.814  | 17.877       | 17.929   | met      | extracted core and feedback network | ``gain_18db`` at ss_hot gsel_level=1, ``build/signoff/pirbb/spec/ac/ss_hot_gsel_level_1``                                                              |
   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   | -3 dB bandwidth (MHz)                   | at least 25 MHz    | 66.876  | 94.336       | 138.97   | met      | extracted core and feedback network | ``bandwidth`` at ss_hot, ``build/signoff/pirbb/spec/ac/ss_hot``                                            | at least 25 MHz    | 32.506  | 45.711       | 70.277   | met      | extracted core and feedback network | ``bandwidth_18db`` at ss_hot gsel_level=1, ``build/signoff/pirbb/spec/ac/ss_hot_gsel_level_1``                                                         |
   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   | loop phase margin (deg)                 | at least 55 deg    | 60.346  | 66.392       | 70.617   | met      | extracted core and feedback network | ``phase_margin`` at ff_cold, ``build/signoff/pirbb/spec/loop/ff_cold``                                     | at least 55 deg    | 70.725  | 75.301       | 78.467   | met      | extracted core and feedback network | ``phase_margin_18db`` at ff_cold gsel_level=1, ``build/signoff/pirbb/spec/loop/ff_cold_gsel_level_1``                                                  |
   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   | HD3 at 0.6 Vppd out and 2 MHz (dBc)     | at most -45 dBc    | -89.024 | -84.822      | -75.356  | met      | extracted core and feedback network | ``hd3`` at ss_cold, ``build/signoff/pirbb/spec/hd3/ss_cold``                                               | at most -45 dBc    | -88.836 | -83.59       | -75.969  | met      | extracted core and feedback network | ``hd3_18db`` at ss_hot gsel_level=1, ``build/signoff/pirbb/spec/hd3/ss_hot_gsel_level_1``                                                              |
   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   | input-referred noise at 1 MHz (nV/rtHz) | at most 14 nV/rtHz | 7.4607  | 9.3918       | 11.226   | met      | extracted core and feedback network | ``noise`` at ss_hot, ``build/signoff/pirbb/spec/noise/ss_hot``                                             | at most 14 nV/rtHz | 6.8696  | 8.633        | 10.307   | met      | extracted core and feedback network | ``noise_18db`` at ss_hot gsel_level=1, ``build/signoff/pirbb/spec/noise/ss_hot_gsel_level_1``                                                          |
   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   | input-referred offset (mV)              | sigma at most 3 mV | 0.86849 | 0.86849      | 0.86849  | met      | extracted core and feedback network | ``offset`` at tt, sigma of 50 samples, ``build/signoff/pirbb/spec/offset/tt_sample_1`` to ``tt_sample_50`` | sigma at most 3 mV | 0.77871 | 0.77871      | 0.77871  | met      | extracted core and feedback network | ``offset_18db`` at tt gsel_level=1, sigma of 50 samples, ``build/signoff/pirbb/spec/offset/tt_gsel_level_1_sample_1`` to ``tt_gsel_level_1_sample_50`` |
   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   | supply power at 1.2 V and 27 C (mW)     | at most 3.2 mW     | 1.4011  | 1.4011       | 1.4011   | met      | extracted core and feedback network | ``power`` at tt, ``build/signoff/pirbb/spec/power/tt``                                                     | at most 3.2 mW     | 1.403   | 1.403        | 1.403    | met      | extracted core and feedback network | ``power_18db`` at tt gsel_level=1, ``build/signoff/pirbb/spec/power/tt_gsel_level_1``                                                                  |
   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   | settled step gain (dB)                  | 11.7 to 12.3 dB    | 11.845  | 11.892       | 11.934   | met      | extracted core and feedback network | ``function`` at ss_hot, ``build/signoff/pirbb/spec/step/ss_hot``                                           | 17.76 to 18.36 dB  | 17.811  | 17.875       | 17.927   | met      | extracted core and feedback network | ``function_18db`` at ss_hot gsel_level=1, ``build/signoff/pirbb/spec/step/ss_hot_gsel_level_1``                                                        |
   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   | supply current at 1.2 V and 27 C (mA)   | none               | 1.1676  | 1.1676       | 1.1676   | no limit | extracted core and feedback network | supply_ma of ``power`` at tt, ``build/signoff/pirbb/spec/power/tt``                                        | none               | 1.1692  | 1.1692       | 1.1692   | no limit | extracted core and feedback network | supply_ma of ``power_18db`` at tt, ``build/signoff/pirbb/spec/power/tt_gsel_level_1``                                                                  |
   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   | figure of merit (MHz pF/mW)             | none               | 187.7   | 187.7        | 187.7    | no limit | extracted core and feedback network | ``gain`` and ``power`` at tt, ``bandwidth`` at ss_hot                                                      | none               | 181.45  | 181.45       | 181.45   | no limit | extracted core and feedback network | ``gain_18db`` and ``power_18db`` at tt, ``bandwidth_18db`` at ss_hot gsel_level=1                                                                      |
   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+

.. figure:: plots/closed_loop.png
   :width: 90%

   Closed-loop response at every corner at 12 dB (solid) and 18 dB (dashed), extracted core and feedback network. Written by datasheet/plots.py from closed_loop.txt in ``build/signoff/pirbb/spec/ac/*`` (signoff/pirbb.toml).

.. figure:: plots/loop_gain.png
   :width: 90%

   Return ratio of the differential loop at each setting and of the common-mode loop, each at its corner of least phase margin: differential at 12 dB at ff_cold (``build/signoff/pirbb/spec/loop/ff_cold``), differential at 18 dB at ff_cold (``build/signoff/pirbb/spec/loop/ff_cold_gsel_level_1``), common mode at ff_cold (``build/signoff/pirbb/spec/cmloop/ff_cold``), extracted core and feedback network. Written by datasheet/plots.py with benches/loopgain.py from the Tian probe files of those folders (signoff/pirbb.toml).

.. figure:: plots/noise.png
   :width: 90%

   Input-referred noise density at every corner at 12 dB (solid) and 18 dB (dashed), extracted core and feedback network. Written by datasheet/plots.py from noise_density.txt in ``build/signoff/pirbb/spec/noise/*`` (signoff/pirbb.toml).

.. figure:: plots/step.png
   :width: 90%

   Differential output for a step on inp at every corner at 12 dB (solid) and 18 dB (dashed), extracted core and feedback network. Written by datasheet/plots.py from step_wave.txt in ``build/signoff/pirbb/spec/step/*`` (signoff/pirbb.toml).

.. figure:: plots/hd3.png
   :width: 90%

   HD3 at 2 MHz against output amplitude at tt at both settings, extracted core and feedback network. The decks of ``build/signoff/pirbb/spec/hd3/tt`` at 12 dB, ``build/signoff/pirbb/spec/hd3/tt_gsel_level_1`` at 18 dB (signoff/pirbb.toml) were run again by datasheet/hd3_sweep.py in ``build/datasheet`` with their input amplitude times 0.25, 0.5, 1, 1.5, 2, 2.5. Written by datasheet/plots.py.

.. figure:: plots/offset.png
   :width: 90%

   Input-referred offset of the mismatch samples at tt, extracted core and feedback network. Written by datasheet/plots.py from vos_mv of 50 samples at 12 dB (``build/signoff/pirbb/spec/offset/tt_sample_1`` to ``tt_sample_50``) and 50 samples at 18 dB (``build/signoff/pirbb/spec/offset/tt_gsel_level_1_sample_1`` to ``tt_gsel_level_1_sample_50``) (signoff/pirbb.toml).

Gain select
-----------

Drive gsel below 0.3 vdd for 12 dB and above 0.7 vdd for 18 dB. A buffer with long input devices squares the level up, and skewed drivers turn the incoming tap switch on before the outgoing one opens. The gsel rows run the gain bench with gsel at exactly those two levels, and the sweep rows take the DC gain while gsel is swept slowly through both of them.

.. list-table:: Gain at the gsel input levels and over a gsel sweep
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
     - Netlist
     - Run (worst)
   * - ``gain_gsel_low``
     - closed-loop gain at 1 MHz with gsel at 0.3 vdd, the highest legal low level
     - 11.7 to 12.3 dB
     - 11.847
     - 11.894
     - 11.935
     - dB
     - ss_hot gsel_level=0.3
     - met
     - extracted core and feedback network
     - ``build/signoff/pirbb/spec/ac/ss_hot_gsel_level_0.3`` of ``signoff/pirbb.toml``
   * - ``gain_gsel_high``
     - closed-loop gain at 1 MHz with gsel at 0.7 vdd, the lowest legal high level
     - 17.76 to 18.36 dB
     - 17.814
     - 17.877
     - 17.929
     - dB
     - ss_hot gsel_level=0.7
     - met
     - extracted core and feedback network
     - ``build/signoff/pirbb/spec/ac/ss_hot_gsel_level_0.7`` of ``signoff/pirbb.toml``
   * - ``gsel_sweep_gain_min``
     - least DC gain (V/V) over the same gsel sweep
     - at least 3.8
     - 3.9
     - 3.9245
     - 3.9462
     -
     - ss_hot
     - met
     - extracted core and feedback network
     - ``build/signoff/pirbb/spec/gsel_sweep/ss_hot`` of ``signoff/pirbb.toml``
   * - ``gsel_sweep_gain_max``
     - largest DC gain (V/V) over gsel swept from 0.2 to 0.8 V in 1 mV steps, which stays near 8 only while the loop is closed at every level
     - at most 8.3
     - 7.7786
     - 7.8334
     - 7.8797
     -
     - ff_cold
     - met
     - extracted core and feedback network
     - ``build/signoff/pirbb/spec/gsel_sweep/ff_cold`` of ``signoff/pirbb.toml``

The gain-change rows judge the output after a gsel edge. gain_change_overlap is the time during which both tap switches conduct.

.. list-table:: Gain change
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
     - Netlist
     - Run (worst)
   * - ``gain_change``
     - time from the start of a gsel edge until the output is within 1 percent of its new steady tone, worst of up and down with 1 ns and 100 ns edges under a 2 MHz tone
     - at most 200 ns
     - 71
     - 73
     - 77.5
     - ns
     - ss_hot
     - met
     - extracted core and feedback network
     - ``build/signoff/pirbb/spec/gain_change/ss_hot`` of ``signoff/pirbb.toml``
   * - ``gain_change_excursion``
     - largest differential output beyond the new steady envelope after a gsel edge, worst of the four edges
     - at most 250 mV
     - 148.8
     - 149.6
     - 150.9
     - mV
     - ss_cold
     - met
     - extracted core and feedback network
     - ``build/signoff/pirbb/spec/gain_change/ss_cold`` of ``signoff/pirbb.toml``
   * - ``gain_change_overlap``
     - least time during which both S4 and S8 conduct (gates below a tenth of vdd) at gsel edges of 1 ns and 100 ns up and down, the make-before-break margin, extracted feedback network alone
     - at least 0.5 ns
     - 1.202
     - 1.892
     - 3.331
     - ns
     - ff_cold
     - met
     - extracted feedback network
     - ``build/signoff/pirbb/spec/switch_overlap/ff_cold`` of ``signoff/pirbb.toml``

Output common mode
------------------

The CMFB holds the outputs at vcm. These rows give the output common mode at rest less vcm at every corner and in each mismatch sample at tt.

.. list-table:: Output common mode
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
     - Netlist
     - Run (worst)
   * - ``output_cm_error``
     - output common mode at rest less vcm, extracted core
     - -50 to 50 mV
     - -22.642
     - -8.4042
     - -3.7884
     - mV
     - ss_cold
     - met
     - extracted core and feedback network
     - ``build/signoff/pirbb/spec/output_cm/ss_cold`` of ``signoff/pirbb.toml``
   * - ``output_cm_error_mismatch``
     - output common mode at rest less vcm in every one of 20 fixed-seed mismatch samples
     - every sample -50 to 50 mV
     - -39.14
     - none
     - 16.712
     - mV
     - tt sample 2
     - met
     - extracted core and feedback network
     - ``build/signoff/pirbb/spec/output_cm/tt_sample_2`` of ``signoff/pirbb.toml``

Replica headroom and zero placement
-----------------------------------

The replica headroom is the least VDS - vdss over every device of the replica stack, the output-stage replica and the replica's error amplifier. The zero placement is Rz gm6 / (1 + CL/Cc). Each row's netlist is given in the table, and zero_placement_schematic gives the ratio on the schematic leaves beside the extracted figures.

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
     - Netlist
     - Run (worst)
   * - ``replica_headroom``
     - least drain-source voltage beyond saturation over every device of the replica stack
     - at least 0 mV
     - 46.662
     - 140.58
     - 164.43
     - mV
     - ss_cold
     - met
     - schematic
     - ``build/signoff/pirbb/spec/headroom/ss_cold`` of ``signoff/pirbb.toml``
   * - ``replica_headroom_margin``
     - least VDS beyond vdss over the replica devices, with 20 mV kept for mismatch and extraction
     - at least 20 mV
     - 46.662
     - 140.58
     - 164.43
     - mV
     - ss_cold
     - met
     - schematic
     - ``build/signoff/pirbb/spec/headroom/ss_cold`` of ``signoff/pirbb.toml``
   * - ``replica_headroom_fast_hot_low``
     - replica headroom at fast process, 85 C, 1.08 V
     - at least 20 mV
     - 24.953
     - none
     - 24.953
     - mV
     - ff_cold temp=85 vdd=1.08
     - met
     - schematic
     - ``build/signoff/pirbb/spec/headroom/ff_cold_temp_85_vdd_1.08`` of ``signoff/pirbb.toml``
   * - ``replica_headroom_mismatch``
     - replica headroom of every one of 20 fixed-seed mismatch samples
     - every sample at least 0 mV
     - 44.077
     - none
     - 125.4
     - mV
     - ss_cold sample 16
     - met
     - schematic
     - ``build/signoff/pirbb/spec/headroom/ss_cold_sample_16`` of ``signoff/pirbb.toml``
   * - ``zero_placement``
     - Rz gm6 / (1 + CL/Cc) in the whole circuit with the extracted core, from the node voltages of the Miller branch and the output node's current balance
     - 0.9 to 1.1
     - 0.93182
     - 0.95381
     - 1.0319
     -
     - ss_hot
     - met
     - extracted core and feedback network
     - ``build/signoff/pirbb/spec/zero/ss_hot`` of ``signoff/pirbb.toml``
   * - ``zero_placement_18db``
     - zero placement at 18 dB, extracted core
     - 0.9 to 1.1
     - 0.9452
     - 0.9546
     - 1.0345
     -
     - ss_hot gsel_level=1
     - met
     - extracted core and feedback network
     - ``build/signoff/pirbb/spec/zero/ss_hot_gsel_level_1`` of ``signoff/pirbb.toml``
   * - ``zero_placement_fast_hot_low``
     - zero placement at fast process, 85 C and 1.08 V, extracted core
     - 0.9 to 1.1
     - 0.84625
     - none
     - 0.84625
     -
     - ff_cold temp=85 vdd=1.08
     - not met
     - extracted core and feedback network
     - ``build/signoff/pirbb/spec/zero/ff_cold_temp_85_vdd_1.08`` of ``signoff/pirbb.toml``
   * - ``zero_placement_schematic``
     - Rz gm6 / (1 + CL/Cc) on the schematic leaves, with Rz and gm6 from the operating point and CL from the output node's current balance
     - 0.9 to 1.1
     - 0.94101
     - 0.95805
     - 1.0393
     -
     - ss_hot
     - met
     - schematic core with extracted feedback network
     - ``build/signoff/pirbb/spec/zero_schematic/ss_hot`` of ``signoff/pirbb.toml``
   * - ``zero_placement_mismatch``
     - spread of Rz gm6 / (1 + CL/Cc) over 20 fixed-seed mismatch samples, sigma over mean
     - sigma/mean at most 0.03
     - 0.015768
     - 0.015768
     - 0.015768
     -
     - tt, sigma/mean of 20 samples
     - met
     - extracted core and feedback network
     - ``build/signoff/pirbb/spec/zero/tt_sample_1`` to ``tt_sample_20`` of ``signoff/pirbb.toml``

.. list-table:: Replica headroom and zero placement by corner
   :header-rows: 1

   * - Corner
     - Replica headroom (mV), schematic
     - Zero placement at 12 dB, extracted core and feedback network
     - Zero placement at 18 dB, extracted core and feedback network
     - Zero placement at 12 dB, schematic core with extracted feedback network
   * - tt
     - 140.58
     - 0.95381
     - 0.9546
     - 0.95805
   * - ss_cold
     - 46.662
     - 1.0319
     - 1.0345
     - 1.0393
   * - ss_hot
     - 124.34
     - 0.93182
     - 0.9452
     - 0.94101
   * - ff_cold
     - 164.43
     - 1.0059
     - 0.99386
     - 1.0015
   * - ff_cold temp=85 vdd=1.08
     - 24.953
     - 0.84625
     - not a row
     - not a row

.. figure:: plots/headroom.png
   :width: 90%

   Replica headroom by corner, schematic. Written by datasheet/plots.py from rows replica_headroom_margin and replica_headroom_fast_hot_low of ``build/signoff/pirbb/spec/values.csv`` (signoff/pirbb.toml), with the limits of replica_headroom and replica_headroom_margin.

Further rows
------------

These are the remaining rows of ``signoff/pirbb.toml``, with gsel low unless the table of conditions above gives another level.

.. list-table:: Further rows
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
     - Netlist
     - Run (worst)
   * - ``function_typical``
     - settled gain of a differential input step through the whole circuit
     - 11.7 to 12.3 dB
     - 11.892
     - 11.892
     - 11.892
     - dB
     - tt
     - met
     - extracted core and feedback network
     - ``build/signoff/pirbb/spec/step/tt`` of ``signoff/pirbb.toml``
   * - ``cmfb_phase_margin``
     - common-mode feedback loop phase margin
     - at least 45 deg
     - 61.158
     - 64.001
     - 66.493
     - deg
     - ff_cold
     - met
     - extracted core and feedback network
     - ``build/signoff/pirbb/spec/cmloop/ff_cold`` of ``signoff/pirbb.toml``
   * - ``startup``
     - time from the supply ramp to the replica bias settling within 1 percent
     - at most 10 us
     - 2.2154
     - 2.476
     - 2.476
     - us
     - tt
     - met
     - extracted core and feedback network
     - ``build/signoff/pirbb/spec/startup/tt`` of ``signoff/pirbb.toml``
   * - ``bandwidth_stretch``
     - closed-loop -3 dB bandwidth, extracted core
     - at least 40 MHz
     - 66.876
     - 94.336
     - 138.97
     - MHz
     - ss_hot
     - met (stretch)
     - extracted core and feedback network
     - ``build/signoff/pirbb/spec/ac/ss_hot`` of ``signoff/pirbb.toml``
   * - ``hd3_stretch``
     - third harmonic at 0.6 Vppd output and 2 MHz
     - at most -55 dBc
     - -89.024
     - -84.822
     - -75.356
     - dBc
     - ss_cold
     - met (stretch)
     - extracted core and feedback network
     - ``build/signoff/pirbb/spec/hd3/ss_cold`` of ``signoff/pirbb.toml``
   * - ``startup_tail_margin``
     - tail current over fixed-load current with the OTA inputs at 0.52 V, o1 high and the CMFB loads off
     - at least 1.2
     - 1.379
     - 1.3859
     - 1.3961
     -
     - ff_cold
     - met
     - schematic
     - ``build/signoff/pirbb/spec/latch/ff_cold`` of ``signoff/pirbb.toml``
   * - ``gain_fast_hot_low``
     - closed-loop gain at 1 MHz, fast process, 85 C, 1.08 V
     - 11.7 to 12.3 dB
     - 11.813
     - none
     - 11.813
     - dB
     - ff_cold temp=85 vdd=1.08
     - met
     - extracted core and feedback network
     - ``build/signoff/pirbb/spec/ac/ff_cold_temp_85_vdd_1.08`` of ``signoff/pirbb.toml``
   * - ``bandwidth_fast_hot_low``
     - closed-loop -3 dB bandwidth, fast process, 85 C, 1.08 V
     - at least 25 MHz
     - 91.053
     - none
     - 91.053
     - MHz
     - ff_cold temp=85 vdd=1.08
     - met
     - extracted core and feedback network
     - ``build/signoff/pirbb/spec/ac/ff_cold_temp_85_vdd_1.08`` of ``signoff/pirbb.toml``
   * - ``phase_margin_fast_hot_low``
     - differential loop phase margin, fast process, 85 C, 1.08 V
     - at least 55 deg
     - 66.695
     - none
     - 66.695
     - deg
     - ff_cold temp=85 vdd=1.08
     - met
     - extracted core and feedback network
     - ``build/signoff/pirbb/spec/loop/ff_cold_temp_85_vdd_1.08`` of ``signoff/pirbb.toml``
   * - ``replica_loop_phase_margin``
     - phase margin of the replica loop that holds vb at the o1 level, probed at vb
     - at least 60 deg
     - 65.114
     - 82.772
     - 90.057
     - deg
     - ff_cold
     - met
     - schematic core with extracted feedback network
     - ``build/signoff/pirbb/spec/rzloop/ff_cold`` of ``signoff/pirbb.toml``
   * - ``own_lu_b``
     - N+ areas of the drawn core and feedback network with a part farther than 20 um from a substrate tie, by the project's own rule script
     - at most 0
     - 0
     - 0
     - 0
     -
     - tt
     - met
     - drawn core and feedback network
     - ``build/signoff/pirbb/spec/rules/tt`` of ``signoff/pirbb.toml``
   * - ``own_metal_space``
     - wide-metal spacing violations of the drawn core and feedback network, by the project's own rule script
     - at most 0
     - 0
     - 0
     - 0
     -
     - tt
     - met
     - drawn core and feedback network
     - ``build/signoff/pirbb/spec/rules/tt`` of ``signoff/pirbb.toml``
   * - ``overload_recovery``
     - time from the end of a 1 us input overload at eight times full scale until the output is within 6 mV and vgz within 1 percent of their final values
     - at most 1000 ns
     - 39.502
     - 121.16
     - 212.84
     - ns
     - ss_hot
     - met
     - extracted core and feedback network
     - ``build/signoff/pirbb/spec/overload/ss_hot`` of ``signoff/pirbb.toml``

Drawn cells
-----------

Each drawn cell has its own configuration of kind analog, which checks its layout and judges its own rows on its extraction.

.. list-table:: Drawn cells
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
     - Netlist
     - Run (worst)
   * - ``core_loop_gain``
     - low-frequency return ratio of the differential loop, the extracted core's open-loop gain into its real load times the feedback factor
     - at least 30 dB
     - 34.276
     - 36.813
     - 39.757
     - dB
     - ss_hot
     - met
     - extracted core
     - ``build/signoff/pirbb_core/spec/loop/ss_hot`` of ``signoff/pirbb_core.toml``
   * - ``pirbb_core.area_um2``
     - area of the drawn pirbb_core
     - none
     - 22797
     - 22797
     - 22797
     - um2
     -
     - no limit
     - drawn core
     - ``build/signoff/pirbb_core/report.json`` of ``signoff/pirbb_core.toml``
   * - ``drc``
     - DRC of pirbb_core with the kit's KLayout deck
     - pass
     -
     - no violation
     -
     -
     -
     - met
     - drawn core
     - ``build/signoff/pirbb_core/report.json`` of ``signoff/pirbb_core.toml``
   * - ``lvs``
     - LVS of pirbb_core against the schematic
     - pass
     -
     - 44 devices and 10 ports match
     -
     -
     -
     - met
     - drawn core
     - ``build/signoff/pirbb_core/report.json`` of ``signoff/pirbb_core.toml``
   * - ``pex``
     - wiring extracted from the layout of pirbb_core
     - pass
     -
     - 1544 fF and 0 resistors of wiring in build/signoff/pirbb_core/netlists/pirbb_core.spice
     -
     -
     -
     - met
     - drawn core
     - ``build/signoff/pirbb_core/report.json`` of ``signoff/pirbb_core.toml``
   * - ``ratio_12db``
     - feedback leg over input leg, each through its switches, with gsel low
     - 3.98 to 4.02
     - 4
     - 4
     - 4
     -
     - tt
     - met
     - extracted feedback network
     - ``build/signoff/pirbb_fbnet/spec/fbnet_ratio/tt`` of ``signoff/pirbb_fbnet.toml``
   * - ``ratio_18db``
     - feedback leg over input leg, each through its switches, with gsel high
     - 7.96 to 8.04
     - 8
     - 8
     - 8
     -
     - ss_hot
     - met
     - extracted feedback network
     - ``build/signoff/pirbb_fbnet/spec/fbnet_ratio/ss_hot`` of ``signoff/pirbb_fbnet.toml``
   * - ``pirbb_fbnet.area_um2``
     - area of the drawn pirbb_fbnet
     - none
     - 2469.5
     - 2469.5
     - 2469.5
     - um2
     -
     - no limit
     - drawn feedback network
     - ``build/signoff/pirbb_fbnet/report.json`` of ``signoff/pirbb_fbnet.toml``
   * - ``drc``
     - DRC of pirbb_fbnet with the kit's KLayout deck
     - pass
     -
     - no violation
     -
     -
     -
     - met
     - drawn feedback network
     - ``build/signoff/pirbb_fbnet/report.json`` of ``signoff/pirbb_fbnet.toml``
   * - ``lvs``
     - LVS of pirbb_fbnet against the schematic
     - pass
     -
     - 32 devices and 9 ports match
     -
     -
     -
     - met
     - drawn feedback network
     - ``build/signoff/pirbb_fbnet/report.json`` of ``signoff/pirbb_fbnet.toml``
   * - ``pex``
     - wiring extracted from the layout of pirbb_fbnet
     - pass
     -
     - 311 fF and 0 resistors of wiring in build/signoff/pirbb_fbnet/netlists/pirbb_fbnet.spice
     -
     -
     -
     - met
     - drawn feedback network
     - ``build/signoff/pirbb_fbnet/report.json`` of ``signoff/pirbb_fbnet.toml``

.. figure:: pirbb_core_layout.png
   :width: 90%

   The drawn core, pirbb_core, 22797 um2 in ``build/signoff/pirbb_core/report.json``. Written by layout/plot_layout.py (make picture) from build/layout/pirbb_core.gds.

.. figure:: pirbb_fbnet_layout.png
   :width: 90%

   The drawn feedback network, pirbb_fbnet, 2469.5 um2 in ``build/signoff/pirbb_fbnet/report.json``. Written by layout/plot_layout.py (make picture) from build/layout/pirbb_fbnet.gds.

Results of the model
--------------------

These rows come from the model bench, which fits the real-number model to the blocks at each corner, runs it at both settings in Icarus and Verilator and compares its bandwidth with the transistors at the same corner and setting. Figures at 18 dB carry 18 before their unit.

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
     - Netlist
     - Run (worst)
   * - ``model_bandwidth``
     - model -3 dB bandwidth against the transistors at the same corner
     - at most 10 %
     - 0.55449
     - 1.1107
     - 3.1203
     - \%
     - ff_cold
     - met
     - model
     - ``build/signoff/pirbb/spec/model/ff_cold`` of ``signoff/pirbb.toml``
   * - ``model_gain``
     - closed-loop gain at 1 MHz of the real-number model, fitted to the blocks at the same corner
     - 11.7 to 12.3 dB
     - 11.869
     - 11.912
     - 11.949
     - dB
     - ss_hot
     - met
     - model
     - ``build/signoff/pirbb/spec/model/ss_hot`` of ``signoff/pirbb.toml``
   * - ``model_bandwidth_18db``
     - model -3 dB bandwidth at 18 dB against the transistors at the same corner
     - at most 10 %
     - 3.3298
     - 3.4707
     - 4.2073
     - \%
     - ss_cold
     - met
     - model
     - ``build/signoff/pirbb/spec/model/ss_cold`` of ``signoff/pirbb.toml``
   * - ``model_gain_18db``
     - closed-loop gain at 1 MHz and 18 dB of the real-number model, fitted to the blocks at the same corner
     - 17.76 to 18.36 dB
     - 17.823
     - 17.885
     - 17.936
     - dB
     - ss_hot
     - met
     - model
     - ``build/signoff/pirbb/spec/model/ss_hot`` of ``signoff/pirbb.toml``

.. list-table:: Model figures by corner, from command.log of each model run folder
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - gain_db
     - 11.912
     - 11.927
     - 11.869
     - 11.949
   * - bw_mhz
     - 95.384
     - 101.37
     - 66.389
     - 143.3
   * - transistor_bw_mhz
     - 94.336
     - 100.81
     - 66.876
     - 138.97
   * - bw_error_pct
     - 1.1107
     - 0.55449
     - 0.72872
     - 3.1203
   * - icarus_bw_mhz
     - 95.384
     - 101.37
     - 66.389
     - 143.3
   * - verilator_bw_mhz
     - 95.384
     - 101.37
     - 66.389
     - 143.3
   * - icarus_gain_db
     - 11.912
     - 11.927
     - 11.869
     - 11.949
   * - verilator_gain_db
     - 11.912
     - 11.927
     - 11.869
     - 11.949
   * - gain18_db
     - 17.885
     - 17.897
     - 17.823
     - 17.936
   * - bw18_mhz
     - 44.125
     - 47.097
     - 31.414
     - 67.937
   * - transistor_bw18_mhz
     - 45.711
     - 49.166
     - 32.506
     - 70.277
   * - bw_error18_pct
     - 3.4707
     - 4.2073
     - 3.358
     - 3.3298
   * - icarus_bw18_mhz
     - 44.125
     - 47.097
     - 31.414
     - 67.937
   * - verilator_bw18_mhz
     - 44.125
     - 47.097
     - 31.414
     - 67.937
   * - icarus_gain18_db
     - 17.885
     - 17.897
     - 17.823
     - 17.936
   * - verilator_gain18_db
     - 17.885
     - 17.897
     - 17.823
     - 17.936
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
     - -89.42
   * - worst_product_mhz
     - 29.795
   * - worst_product_dbc
     - -85.78

Planted faults
--------------

Each fault is a deliberate slip, patched into a copy of the project by signoff, which must make the named check fail. The results are those of ``build/signoff/pirbb/report.json``.

.. list-table:: Planted faults
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
     - Result
     - signoff's account
   * - ``wrong_12db_tap``
     - ``tests/faults/wrong_12db_tap.patch``
     - ``spec:gain``
     - caught
     - caught by spec:gain: 17.74803 dB (at least 11.7, at most 12.3) at ff_cold; 4 values from 17.517 to 17.748, 4 outside
   * - ``cmfb_sign``
     - ``tests/faults/cmfb_sign.patch``
     - ``spec:function``
     - caught
     - caught by spec:function: 3 of 4 runs gave no value: at tt, gain_db has no value: its measure found nothing, or it is not one finite real number; see build/signoff/pirbb/faults/cmfb_sign/run/spec/step/tt/run.log
   * - ``cmfb_sign_cmloop``
     - ``tests/faults/cmfb_sign.patch``
     - ``spec:cmfb_phase_margin``
     - caught
     - caught by spec:cmfb_phase_margin: 4 of 4 runs gave no value: at tt, pm_deg has no value: its measure found nothing, or it is not one finite real number; see build/signoff/pirbb/faults/cmfb_sign_cmloop/run/spec/cmloop/tt/run.log
   * - ``lost_tie``
     - ``tests/faults/lost_tie.patch``
     - ``spec:own_lu_b``
     - caught
     - caught by spec:own_lu_b: 42 (at most 0) at tt; 4 values from 42 to 42, 4 outside
   * - ``wrong_12db_tap_model``
     - ``tests/faults/wrong_12db_tap.patch``
     - ``spec:model_gain``
     - caught
     - caught by spec:model_gain: 17.7553 dB (at least 11.7, at most 12.3) at ff_cold; 4 values from 17.527 to 17.755, 4 outside
   * - ``plain_drivers``
     - ``tests/faults/plain_drivers.patch``
     - ``spec:gain_change_overlap``
     - caught
     - caught by spec:gain_change_overlap: -1.433 ns (at least 0.5) at ss_hot; 4 values from -1.433 to -0.8379, 4 outside
   * - ``swapped_taps``
     - ``tests/faults/swapped_taps.patch``
     - ``spec:gain_18db``
     - caught
     - caught by spec:gain_18db: 12.2894 dB (at least 17.76, at most 18.36) at ff_cold gsel_level=1; 4 values from 12.289 to 12.686, 4 outside

What was not run or not met
---------------------------

``make datasheet`` runs no sign-off itself. It reads the runs named above, which ended SIGNOFF OPEN for ``signoff/pirbb.toml``, SIGNOFF PASS for ``signoff/pirbb_core.toml`` and SIGNOFF PASS for ``signoff/pirbb_fbnet.toml``. The crossings beyond the locked corners (``make crossings``) are not part of those runs, so no figure here comes from them. The HD3 sweep is not a row and judges nothing.

These rows are not met:

- ``zero_placement_fast_hot_low``: 0.84625 at ff_cold temp=85 vdd=1.08, limit 0.9 to 1.1, extracted core and feedback network

signoff reports these checks as failed, not run or not applicable, or notes what they left out:

- ``signoff/pirbb.toml``, logic, liberty, arcs, reference: not applicable, no Liberty is given, and [[spec]] rows judge the model: pirbb is an analog amplifier: its rows judge transistor benches and a real-number SystemVerilog model, and it has no timing arcs for Liberty to describe
- ``signoff/pirbb.toml``, rebuilt: not applicable, no [[rebuilt]] view is listed
- ``signoff/pirbb.toml``, goals: not applicable, no [[goal]] has a bound
- ``signoff/pirbb.toml``, spec: pirbb_bias, pirbb_cmfb: simulated from the SPICE netlist, with no layout extracted
- ``signoff/pirbb.toml``, spec: pirbb_bias: simulated from the SPICE netlist, with no layout extracted
- ``signoff/pirbb.toml``, spec: zero_placement_fast_hot_low is unmet and recorded as out of reach: records/zero_placement_fast_hot_low_attempt_1.txt, records/zero_placement_fast_hot_low_attempt_2.txt, records/zero_placement_fast_hot_low_attempt_3.txt
- ``signoff/pirbb.toml``, spec: bench offset: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
- ``signoff/pirbb.toml``, spec: bench output_cm: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
- ``signoff/pirbb.toml``, spec: commands that simulate no corner: rules (the rule script measures the drawn GDS files, which no corner changes)
- ``signoff/pirbb.toml``, spec: the project's own commands, whose figures are taken as printed: model, rules
- ``signoff/pirbb_core.toml``, lef: not applicable, no block is handed over with a LEF
- ``signoff/pirbb_core.toml``, rebuilt: not applicable, no [[rebuilt]] view is listed
- ``signoff/pirbb_core.toml``, goals: not applicable, no [[goal]] has a bound
- ``signoff/pirbb_core.toml``, faults: not applicable, no [[fault]] is listed for this run
- ``signoff/pirbb_core.toml``, drc: density rules run only on cells with density = true
- ``signoff/pirbb_core.toml``, drc: antenna rules are not run
- ``signoff/pirbb_core.toml``, pex: wire resistance is extracted only where parasitics = "rc"
- ``signoff/pirbb_core.toml``, spec: decks with kit devices that are in no layout: loop (60)
- ``signoff/pirbb_core.toml``, spec: mismatch was not simulated
- ``signoff/pirbb_fbnet.toml``, lef: not applicable, no block is handed over with a LEF
- ``signoff/pirbb_fbnet.toml``, rebuilt: not applicable, no [[rebuilt]] view is listed
- ``signoff/pirbb_fbnet.toml``, goals: not applicable, no [[goal]] has a bound
- ``signoff/pirbb_fbnet.toml``, faults: not applicable, no [[fault]] is listed for this run
- ``signoff/pirbb_fbnet.toml``, drc: density rules run only on cells with density = true
- ``signoff/pirbb_fbnet.toml``, drc: antenna rules are not run
- ``signoff/pirbb_fbnet.toml``, pex: wire resistance is extracted only where parasitics = "rc"
- ``signoff/pirbb_fbnet.toml``, spec: mismatch was not simulated

These cases lie outside the rows and were run outside CI. doc/design_notes.rst records them with their runs:

- With fast MOS and wcs passives, a crossing beyond the locked corners, the zero placement gave 1.110 at 12 dB against its window of 0.9 to 1.1 (``make crossings``, section Crossings). No row covers this crossing, and the main loop kept 63.8 deg of phase margin there.
- The model's intermodulation is a miss. In a two-tone check at 9 and 11 MHz at tt and 12 dB, with the model fitted to the extracted core and feedback network (``make twotone``, section Intermodulation), the model's products above 25 MHz are 6 to 8 dB higher than the transistors', and its in-band products are 3.2 dB (13 MHz) and 5.2 dB (7 MHz) lower.
- Antenna and density rules are not run on the drawn cells, and the parasitic vertical PNP of the forward-biased wells of M8 and M10 is not in the device models, so no bench includes it.

The pending list, ``signoff/pending``, holds what is not met or not built yet:

.. list-table:: signoff/pending
   :header-rows: 1

   * - Key
     - Reason
   * - ``pirbb:spec:zero_placement_fast_hot_low``
     - out of reach after three recorded attempts (records/zero_placement_fast_hot_low_attempt_1.txt to 3): best figure 0.846 on the extracted core against 0.9 to 1.1, because Rz gm6/(1 + CL/Cc) spans a factor of 1.22 over this crossing and ss_cold and no whole number of M8 or M10 fingers fits both
