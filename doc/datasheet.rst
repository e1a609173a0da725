.. Written by datasheet/build_datasheet.py (make datasheet) from build/signoff/pirbb, build/signoff/pirbb_core, build/signoff/pirbb_fbnet, build/signoff/pirbb_bias, build/signoff/pirbb_cmfb, the model's records
   and the script's own sweeps. Edit the script, not this file.

pirbb datasheet
===============

pirbb is the baseband amplifier of one channel of a direct-conversion receiver on IHP SG13G2, and pirbb_iq pairs two of them for the I and Q paths. It is a fully differential inverting amplifier that drives the channel ADC. Its closed-loop gain is 4 (12 dB) with gsel low and 8 (18 dB) with gsel high, and its bandwidth must be at least 25 MHz at both settings. Its core is a two-stage Miller OTA. The nulling resistor of each Miller branch is a triode PMOS whose gate is set by a replica of the output device, so the left-half-plane zero stays on the output pole over process, supply and temperature. The gain is switched in the feedback network by PMOS switches on the summing nodes. Every device is a kit device: sg13_lv MOS, rppd resistors and cap_cmim capacitors.

The figures in this datasheet are read from the last runs of ``signoff/pirbb.toml`` (``build/signoff/pirbb``), ``signoff/pirbb_core.toml`` (``build/signoff/pirbb_core``), ``signoff/pirbb_fbnet.toml`` (``build/signoff/pirbb_fbnet``), ``signoff/pirbb_bias.toml`` (``build/signoff/pirbb_bias``) and ``signoff/pirbb_cmfb.toml`` (``build/signoff/pirbb_cmfb``), from the model's records and from a short HD3 sweep that ``make datasheet`` runs itself. signoff's own values.csv gives the netlist of the rows of ``signoff/pirbb.toml`` as "configured", which does not tell a bench that wires the core's leaves itself from one that simulates the extracted core, so this datasheet names the netlist of each figure from the run folder that made it instead. A folder counts as the extracted cells whose extraction its cells.spice holds, or as the schematic core with those extracted cells where the deck also defines the core's leaves. Any other deck counts as the schematic. A command that reads a drawn cell's GDS counts as that drawn cell, and a run of the model bench as the model. In the netlist columns, core stands for pirbb_core, feedback network for pirbb_fbnet, bias for pirbb_bias and CMFB for pirbb_cmfb.

Block diagram
-------------

The amplifier contains five blocks and the feedback network. Stage 1, stage 2 and the replica bias form the core, pirbb_core. Every block is drawn, as the core, the feedback network, the bias and the CMFB.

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

pirbb operates from 1.08 to 1.32 V and from -40 to 85 C. Each input is driven from 50 Ohm with 100 ps edges, and each output drives 1 pF. The testbenches drive gsel at gsel_level times vdd through 50 Ohm, with gsel_level = 0 unless a row sets it. The rows ``zero_placement_18db``, ``gain_18db``, ``bandwidth_18db``, ``phase_margin_18db``, ``hd3_18db``, ``noise_18db``, ``offset_18db``, ``function_18db``, ``iq_function_18db`` and ``iq_iref_imbalance_18db`` set gsel_level = 1 for 18 dB at every corner. Every other row is judged at the corners below unless the second table names its own corners or conditions.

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
   * - ``gain_18db_fast_hot_low``
     - ff_cold
     - temp = 85, vdd = 1.08, gsel_level = 1
     - fast process at 85 C and 1.08 V gives the least loop gain margin at 18 dB
   * - ``gain_18db_mismatch``
     - ss_hot
     - gsel_level = 1
     - slow process at 85 C gives the 18 dB gain its least loop gain
   * - ``input_cm_low``
     - every corner
     - input_cm_offset = -0.05
     - closed-loop gain at 1 MHz with the input common mode at vcm - 50 mV
   * - ``input_cm_high``
     - every corner
     - input_cm_offset = 0.05
     - closed-loop gain at 1 MHz with the input common mode at vcm + 50 mV
   * - ``input_cm_low_18db``
     - every corner
     - input_cm_offset = -0.05, gsel_level = 1
     - closed-loop gain at 1 MHz and 18 dB with the input common mode at vcm - 50 mV
   * - ``input_cm_high_18db``
     - every corner
     - input_cm_offset = 0.05, gsel_level = 1
     - closed-loop gain at 1 MHz and 18 dB with the input common mode at vcm + 50 mV
   * - ``iq_gain_mismatch``
     - tt
     - none
     - mismatch is judged at the typical corner
   * - ``iq_gain_mismatch_18db``
     - tt
     - gsel_level = 1
     - mismatch is judged at the typical corner
   * - ``iq_phase_mismatch``
     - tt
     - none
     - mismatch is judged at the typical corner
   * - ``iq_phase_mismatch_18db``
     - tt
     - gsel_level = 1
     - mismatch is judged at the typical corner
   * - ``image_rejection``
     - tt
     - none
     - mismatch is judged at the typical corner
   * - ``image_rejection_18db``
     - tt
     - gsel_level = 1
     - mismatch is judged at the typical corner
   * - ``iq_tail_difference``
     - tt
     - none
     - mismatch is judged at the typical corner
   * - ``power_iq``
     - tt
     - none
     - the pair's power is stated at 1.2 V and 27 C

Results at 12 dB and 18 dB
--------------------------

The table gives the figures of the specification at both settings, from ``signoff/pirbb.toml``. Typical is the tt value, and the worst is the value nearest its limit. The figure of merit is the closed-loop gain at tt as a ratio, times the least bandwidth, times the 1 pF load, over the supply power at tt. It is 190.37 MHz pF/mW at 12 dB and 184.66 MHz pF/mW at 18 dB. The supply power at tt is 1.3962 mW at 12 dB and 1.3987 mW at 18 dB.

.. table:: Results at both gain settings

   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   | Figure                                  | 12 dB, gsel low                                                                                                                                                                                                                  | 18 dB, gsel high                                                                                                                                                                                                                                                             |
   |                                         +--------------------+---------+--------------+----------+----------+-------------------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   |                                         | Limit              | Least   | Typical (tt) | Greatest | Status   | Netlist                                         | Row and run (worst)                                                                                        | Limit              | Least   | Typical (tt) | Greatest | Status   | Netlist                                         | Row and run (worst)                                                                                                                                    |
   +=========================================+====================+=========+==============+==========+==========+=================================================+============================================================================================================+====================+=========+==============+==========+==========+=================================================+========================================================================================================================================================+
   | closed-loop gain at 1 MHz (dB)          | 11.7 to 12.3 dB    | 11.981  | 12.03        | 12.072   | met      | extracted core, feedback network, bias and CMFB | ``gain`` at ff_cold, ``build/signoff/pirbb/spec/ac/ff_cold``                                               | 17.76 to 18.36 dB  | 17.948  | 18.012       | 18.066   | met      | extracted core, feedback network, bias and CMFB | ``gain_18db`` at ss_hot gsel_level=1, ``build/signoff/pirbb/spec/ac/ss_hot_gsel_level_1``                                                              |
   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   | -3 dB bandwidth (MHz)                   | at least 25 MHz    | 66.539  | 93.023       | 136.07   | met      | extracted core, feedback network, bias and CMFB | ``bandwidth`` at ss_hot, ``build/signoff/pirbb/spec/ac/ss_hot``                                            | at least 25 MHz    | 32.47   | 45.443       | 69.637   | met      | extracted core, feedback network, bias and CMFB | ``bandwidth_18db`` at ss_hot gsel_level=1, ``build/signoff/pirbb/spec/ac/ss_hot_gsel_level_1``                                                         |
   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   | loop phase margin (deg)                 | at least 55 deg    | 60.187  | 66.122       | 70.251   | met      | extracted core, feedback network, bias and CMFB | ``phase_margin`` at ff_cold, ``build/signoff/pirbb/spec/loop/ff_cold``                                     | at least 55 deg    | 70.259  | 74.83        | 77.984   | met      | extracted core, feedback network, bias and CMFB | ``phase_margin_18db`` at ff_cold gsel_level=1, ``build/signoff/pirbb/spec/loop/ff_cold_gsel_level_1``                                                  |
   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   | HD3 at 0.6 Vppd out and 2 MHz (dBc)     | at most -45 dBc    | -88.658 | -84.512      | -75.24   | met      | extracted core, feedback network, bias and CMFB | ``hd3`` at ss_cold, ``build/signoff/pirbb/spec/hd3/ss_cold``                                               | at most -45 dBc    | -88.473 | -83.272      | -75.682  | met      | extracted core, feedback network, bias and CMFB | ``hd3_18db`` at ss_hot gsel_level=1, ``build/signoff/pirbb/spec/hd3/ss_hot_gsel_level_1``                                                              |
   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   | input-referred noise at 1 MHz (nV/rtHz) | at most 14 nV/rtHz | 7.431   | 9.3547       | 11.176   | met      | extracted core, feedback network, bias and CMFB | ``noise`` at ss_hot, ``build/signoff/pirbb/spec/noise/ss_hot``                                             | at most 14 nV/rtHz | 6.848   | 8.6071       | 10.272   | met      | extracted core, feedback network, bias and CMFB | ``noise_18db`` at ss_hot gsel_level=1, ``build/signoff/pirbb/spec/noise/ss_hot_gsel_level_1``                                                          |
   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   | input-referred offset (mV)              | sigma at most 3 mV | 1.0334  | 1.0334       | 1.0334   | met      | extracted core, feedback network, bias and CMFB | ``offset`` at tt, sigma of 50 samples, ``build/signoff/pirbb/spec/offset/tt_sample_1`` to ``tt_sample_50`` | sigma at most 3 mV | 0.93002 | 0.93002      | 0.93002  | met      | extracted core, feedback network, bias and CMFB | ``offset_18db`` at tt gsel_level=1, sigma of 50 samples, ``build/signoff/pirbb/spec/offset/tt_gsel_level_1_sample_1`` to ``tt_gsel_level_1_sample_50`` |
   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   | supply power at 1.2 V and 27 C (mW)     | at most 3.2 mW     | 1.3962  | 1.3962       | 1.3962   | met      | extracted core, feedback network, bias and CMFB | ``power`` at tt, ``build/signoff/pirbb/spec/power/tt``                                                     | at most 3.2 mW     | 1.3987  | 1.3987       | 1.3987   | met      | extracted core, feedback network, bias and CMFB | ``power_18db`` at tt gsel_level=1, ``build/signoff/pirbb/spec/power/tt_gsel_level_1``                                                                  |
   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   | settled step gain (dB)                  | 11.7 to 12.3 dB    | 11.98   | 12.028       | 12.071   | met      | extracted core, feedback network, bias and CMFB | ``function`` at ff_cold, ``build/signoff/pirbb/spec/step/ff_cold``                                         | 17.76 to 18.36 dB  | 17.945  | 18.01        | 18.064   | met      | extracted core, feedback network, bias and CMFB | ``function_18db`` at ss_hot gsel_level=1, ``build/signoff/pirbb/spec/step/ss_hot_gsel_level_1``                                                        |
   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   | supply current at 1.2 V and 27 C (mA)   | none               | 1.1635  | 1.1635       | 1.1635   | no limit | extracted core, feedback network, bias and CMFB | supply_ma of ``power`` at tt, ``build/signoff/pirbb/spec/power/tt``                                        | none               | 1.1656  | 1.1656       | 1.1656   | no limit | extracted core, feedback network, bias and CMFB | supply_ma of ``power_18db`` at tt, ``build/signoff/pirbb/spec/power/tt_gsel_level_1``                                                                  |
   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+
   | figure of merit (MHz pF/mW)             | none               | 190.37  | 190.37       | 190.37   | no limit | extracted core, feedback network, bias and CMFB | ``gain`` and ``power`` at tt, ``bandwidth`` at ss_hot                                                      | none               | 184.66  | 184.66       | 184.66   | no limit | extracted core, feedback network, bias and CMFB | ``gain_18db`` and ``power_18db`` at tt, ``bandwidth_18db`` at ss_hot gsel_level=1                                                                      |
   +-----------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+------------------------------------------------------------------------------------------------------------+--------------------+---------+--------------+----------+----------+-------------------------------------------------+--------------------------------------------------------------------------------------------------------------------------------------------------------+

These rows judge the closed loop beyond the locked corners and under mismatch. The table of rows with their own corners or conditions above gives the reason for each.

.. list-table:: Closed loop beyond the locked corners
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
   * - ``gain_fast_hot_low``
     - closed-loop gain at 1 MHz, fast process, 85 C, 1.08 V
     - 11.7 to 12.3 dB
     - 11.95
     - none
     - 11.95
     - dB
     - ff_cold temp=85 vdd=1.08
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/ac/ff_cold_temp_85_vdd_1.08`` of ``signoff/pirbb.toml``
   * - ``gain_18db_fast_hot_low``
     - closed-loop gain at 1 MHz and 18 dB, fast process, 85 C, 1.08 V
     - 17.76 to 18.36 dB
     - 17.919
     - none
     - 17.919
     - dB
     - ff_cold gsel_level=1 temp=85 vdd=1.08
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/ac/ff_cold_gsel_level_1_temp_85_vdd_1.08`` of ``signoff/pirbb.toml``
   * - ``bandwidth_fast_hot_low``
     - closed-loop -3 dB bandwidth, fast process, 85 C, 1.08 V
     - at least 25 MHz
     - 89.213
     - none
     - 89.213
     - MHz
     - ff_cold temp=85 vdd=1.08
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/ac/ff_cold_temp_85_vdd_1.08`` of ``signoff/pirbb.toml``
   * - ``phase_margin_fast_hot_low``
     - differential loop phase margin, fast process, 85 C, 1.08 V
     - at least 55 deg
     - 66.589
     - none
     - 66.589
     - deg
     - ff_cold temp=85 vdd=1.08
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/loop/ff_cold_temp_85_vdd_1.08`` of ``signoff/pirbb.toml``
   * - ``gain_18db_mismatch``
     - closed-loop gain at 1 MHz and 18 dB in every one of 20 fixed-seed mismatch samples
     - every sample 17.76 to 18.36 dB
     - 17.917
     - none
     - 17.987
     - dB
     - ss_hot gsel_level=1 sample 12
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/ac/ss_hot_gsel_level_1_sample_12`` of ``signoff/pirbb.toml``

.. figure:: plots/closed_loop.png
   :width: 90%

   Closed-loop response at every corner at 12 dB (solid) and 18 dB (dashed), extracted core, feedback network, bias and CMFB. Written by datasheet/plots.py from closed_loop.txt in ``build/signoff/pirbb/spec/ac/*`` (signoff/pirbb.toml).

.. figure:: plots/loop_gain.png
   :width: 90%

   Return ratio of the differential loop at each setting and of the common-mode loop, each at its corner of least phase margin: differential at 12 dB at ff_cold (``build/signoff/pirbb/spec/loop/ff_cold``), differential at 18 dB at ff_cold (``build/signoff/pirbb/spec/loop/ff_cold_gsel_level_1``), common mode at ff_cold (``build/signoff/pirbb/spec/cmloop/ff_cold``), extracted core, feedback network, bias and CMFB. Written by datasheet/plots.py with benches/loopgain.py from the Tian probe files of those folders (signoff/pirbb.toml).

.. figure:: plots/noise.png
   :width: 90%

   Input-referred noise density at every corner at 12 dB (solid) and 18 dB (dashed), extracted core, feedback network, bias and CMFB. Written by datasheet/plots.py from noise_density.txt in ``build/signoff/pirbb/spec/noise/*`` (signoff/pirbb.toml).

.. figure:: plots/step.png
   :width: 90%

   Differential output for a step on inp at every corner at 12 dB (solid) and 18 dB (dashed), extracted core, feedback network, bias and CMFB. Written by datasheet/plots.py from step_wave.txt in ``build/signoff/pirbb/spec/step/*`` (signoff/pirbb.toml).

.. figure:: plots/hd3.png
   :width: 90%

   HD3 at 2 MHz against output amplitude at tt at both settings, extracted core, feedback network, bias and CMFB. The decks of ``build/signoff/pirbb/spec/hd3/tt`` at 12 dB, ``build/signoff/pirbb/spec/hd3/tt_gsel_level_1`` at 18 dB (signoff/pirbb.toml) were run again by datasheet/hd3_sweep.py in ``build/datasheet`` with their input amplitude times 0.25, 0.5, 1, 1.5, 2, 2.5. Written by datasheet/plots.py.

.. figure:: plots/offset.png
   :width: 90%

   Input-referred offset of the mismatch samples at tt, extracted core, feedback network, bias and CMFB. Written by datasheet/plots.py from vos_mv of 50 samples at 12 dB (``build/signoff/pirbb/spec/offset/tt_sample_1`` to ``tt_sample_50``) and 50 samples at 18 dB (``build/signoff/pirbb/spec/offset/tt_gsel_level_1_sample_1`` to ``tt_gsel_level_1_sample_50``) (signoff/pirbb.toml).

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
     - 11.981
     - 12.03
     - 12.072
     - dB
     - ff_cold gsel_level=0.3
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/ac/ff_cold_gsel_level_0.3`` of ``signoff/pirbb.toml``
   * - ``gain_gsel_high``
     - closed-loop gain at 1 MHz with gsel at 0.7 vdd, the lowest legal high level
     - 17.76 to 18.36 dB
     - 17.948
     - 18.012
     - 18.066
     - dB
     - ss_hot gsel_level=0.7
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/ac/ss_hot_gsel_level_0.7`` of ``signoff/pirbb.toml``
   * - ``gsel_sweep_gain_min``
     - least DC gain (V/V) over the same gsel sweep
     - at least 3.8
     - 3.9611
     - 3.9864
     - 4.0088
     -
     - ss_hot
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/gsel_sweep/ss_hot`` of ``signoff/pirbb.toml``
   * - ``gsel_sweep_gain_max``
     - largest DC gain (V/V) over gsel swept from 0.2 to 0.8 V in 1 mV steps, which stays near 8 only while the loop is closed at every level
     - at most 8.3
     - 7.8993
     - 7.9563
     - 8.0042
     -
     - ff_cold
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/gsel_sweep/ff_cold`` of ``signoff/pirbb.toml``

The gain-change rows judge the output after a gsel edge. gain_change_excursion is measured beyond the new steady envelope, and gain_change_glitch beyond the larger of the old and new envelopes. gain_change_overlap is the time during which both tap switches conduct.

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
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/gain_change/ss_hot`` of ``signoff/pirbb.toml``
   * - ``gain_change_excursion``
     - largest differential output beyond the new steady envelope after a gsel edge, worst of the four edges
     - at most 250 mV
     - 151
     - 151.9
     - 153.2
     - mV
     - ss_cold
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/gain_change/ss_cold`` of ``signoff/pirbb.toml``
   * - ``gain_change_glitch``
     - largest differential output beyond the larger of the old and new steady envelopes after a gsel edge, worst of the four edges
     - at most 50 mV
     - 0
     - 0
     - 0.02757
     - mV
     - ss_cold
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/gain_change/ss_cold`` of ``signoff/pirbb.toml``
   * - ``gain_change_overlap``
     - least time during which both S4 and S8 conduct (gates below a tenth of vdd) at gsel edges of 1 ns and 100 ns up and down, the make-before-break margin, extracted feedback network alone
     - at least 0.5 ns
     - 1.202
     - 1.892
     - 3.332
     - ns
     - ff_cold
     - met
     - extracted feedback network
     - ``build/signoff/pirbb/spec/switch_overlap/ff_cold`` of ``signoff/pirbb.toml``

Input common mode
-----------------

The mixer ahead of pirbb leaves its output common mode within 50 mV of vcm, and the PMOS switches on the summing nodes see that level in their on resistance. These rows run the gain bench with the input common mode below and above vcm by that much, at both settings.

.. list-table:: Gain with the input common mode off vcm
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
   * - ``input_cm_low``
     - closed-loop gain at 1 MHz with the input common mode at vcm - 50 mV
     - 11.7 to 12.3 dB
     - 11.974
     - 12.027
     - 12.07
     - dB
     - ff_cold input_cm_offset=-0.05
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/input_cm/ff_cold_input_cm_offset_-0.05`` of ``signoff/pirbb.toml``
   * - ``input_cm_high``
     - closed-loop gain at 1 MHz with the input common mode at vcm + 50 mV
     - 11.7 to 12.3 dB
     - 11.975
     - 12.025
     - 12.068
     - dB
     - ff_cold input_cm_offset=0.05
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/input_cm/ff_cold_input_cm_offset_0.05`` of ``signoff/pirbb.toml``
   * - ``input_cm_low_18db``
     - closed-loop gain at 1 MHz and 18 dB with the input common mode at vcm - 50 mV
     - 17.76 to 18.36 dB
     - 17.942
     - 18.01
     - 18.065
     - dB
     - ss_hot gsel_level=1 input_cm_offset=-0.05
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/input_cm/ss_hot_gsel_level_1_input_cm_offset_-0.05`` of ``signoff/pirbb.toml``
   * - ``input_cm_high_18db``
     - closed-loop gain at 1 MHz and 18 dB with the input common mode at vcm + 50 mV
     - 17.76 to 18.36 dB
     - 17.939
     - 18.006
     - 18.061
     - dB
     - ss_hot gsel_level=1 input_cm_offset=0.05
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/input_cm/ss_hot_gsel_level_1_input_cm_offset_0.05`` of ``signoff/pirbb.toml``

The bench also prints the on resistance of the p side's input switch Sin and of its closed tap switch, S4 at 12 dB or S8 at 18 dB. The table gives them at each row's worst corner.

.. list-table:: Switch resistances at the worst corner
   :header-rows: 1

   * - Row
     - Worst at
     - Gain (dB)
     - Sin (Ohm)
     - Tap switch
     - Tap switch (Ohm)
     - Netlist
     - Run
   * - ``input_cm_low``
     - ff_cold input_cm_offset=-0.05
     - 12.07
     - 49.014
     - S4
     - 193.41
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/input_cm/ff_cold_input_cm_offset_-0.05``
   * - ``input_cm_high``
     - ff_cold input_cm_offset=0.05
     - 12.068
     - 32.659
     - S4
     - 131.86
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/input_cm/ff_cold_input_cm_offset_0.05``
   * - ``input_cm_low_18db``
     - ss_hot gsel_level=1 input_cm_offset=-0.05
     - 17.942
     - 98.399
     - S8
     - 771.9
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/input_cm/ss_hot_gsel_level_1_input_cm_offset_-0.05``
   * - ``input_cm_high_18db``
     - ss_hot gsel_level=1 input_cm_offset=0.05
     - 17.939
     - 58.599
     - S8
     - 476.64
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/input_cm/ss_hot_gsel_level_1_input_cm_offset_0.05``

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
     - -23.387
     - -11.523
     - -7.4825
     - mV
     - ss_cold
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/output_cm/ss_cold`` of ``signoff/pirbb.toml``
   * - ``output_cm_error_mismatch``
     - output common mode at rest less vcm in every one of 20 fixed-seed mismatch samples
     - every sample -50 to 50 mV
     - -24.365
     - none
     - 6.283
     - mV
     - tt sample 20
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/output_cm/tt_sample_20`` of ``signoff/pirbb.toml``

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
     - 46.661
     - 140.58
     - 164.43
     - mV
     - ss_cold
     - met
     - schematic core with extracted bias
     - ``build/signoff/pirbb/spec/headroom/ss_cold`` of ``signoff/pirbb.toml``
   * - ``replica_headroom_margin``
     - least VDS beyond vdss over the replica devices, with 20 mV kept for mismatch and extraction
     - at least 20 mV
     - 46.661
     - 140.58
     - 164.43
     - mV
     - ss_cold
     - met
     - schematic core with extracted bias
     - ``build/signoff/pirbb/spec/headroom/ss_cold`` of ``signoff/pirbb.toml``
   * - ``replica_headroom_fast_hot_low``
     - replica headroom at fast process, 85 C, 1.08 V
     - at least 20 mV
     - 24.954
     - none
     - 24.954
     - mV
     - ff_cold temp=85 vdd=1.08
     - met
     - schematic core with extracted bias
     - ``build/signoff/pirbb/spec/headroom/ff_cold_temp_85_vdd_1.08`` of ``signoff/pirbb.toml``
   * - ``replica_headroom_mismatch``
     - replica headroom of every one of 20 fixed-seed mismatch samples
     - every sample at least 0 mV
     - 39.922
     - none
     - 125.61
     - mV
     - ss_cold sample 17
     - met
     - schematic core with extracted bias
     - ``build/signoff/pirbb/spec/headroom/ss_cold_sample_17`` of ``signoff/pirbb.toml``
   * - ``zero_placement``
     - Rz gm6 / (1 + CL/Cc) in the whole circuit with the extracted core, from the node voltages of the Miller branch and the output node's current balance
     - 0.9 to 1.1
     - 0.92704
     - 0.94695
     - 1.0271
     -
     - ss_hot
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/zero/ss_hot`` of ``signoff/pirbb.toml``
   * - ``zero_placement_18db``
     - zero placement at 18 dB, extracted core
     - 0.9 to 1.1
     - 0.93963
     - 0.9478
     - 1.0283
     -
     - ss_hot gsel_level=1
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/zero/ss_hot_gsel_level_1`` of ``signoff/pirbb.toml``
   * - ``zero_placement_fast_hot_low``
     - zero placement at fast process, 85 C and 1.08 V, extracted core
     - 0.9 to 1.1
     - 0.83787
     - none
     - 0.83787
     -
     - ff_cold temp=85 vdd=1.08
     - not met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/zero/ff_cold_temp_85_vdd_1.08`` of ``signoff/pirbb.toml``
   * - ``zero_placement_schematic``
     - Rz gm6 / (1 + CL/Cc) on the schematic leaves, with Rz and gm6 from the operating point and CL from the output node's current balance
     - 0.9 to 1.1
     - 0.93681
     - 0.95216
     - 1.0353
     -
     - ss_hot
     - met
     - schematic core with extracted feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/zero_schematic/ss_hot`` of ``signoff/pirbb.toml``
   * - ``zero_placement_mismatch``
     - spread of Rz gm6 / (1 + CL/Cc) over 20 fixed-seed mismatch samples, sigma over mean
     - sigma/mean at most 0.03
     - 0.023505
     - 0.023505
     - 0.023505
     -
     - tt, sigma/mean of 20 samples
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/zero/tt_sample_1`` to ``tt_sample_20`` of ``signoff/pirbb.toml``

.. list-table:: Replica headroom and zero placement by corner
   :header-rows: 1

   * - Corner
     - Replica headroom (mV), schematic core with extracted bias
     - Zero placement at 12 dB, extracted core, feedback network, bias and CMFB
     - Zero placement at 18 dB, extracted core, feedback network, bias and CMFB
     - Zero placement at 12 dB, schematic core with extracted feedback network, bias and CMFB
   * - tt
     - 140.58
     - 0.94695
     - 0.9478
     - 0.95216
   * - ss_cold
     - 46.661
     - 1.0271
     - 1.0283
     - 1.0353
   * - ss_hot
     - 124.34
     - 0.92704
     - 0.93963
     - 0.93681
   * - ff_cold
     - 164.43
     - 0.99712
     - 0.98571
     - 0.99418
   * - ff_cold temp=85 vdd=1.08
     - 24.954
     - 0.83787
     - not a row
     - not a row

.. figure:: plots/headroom.png
   :width: 90%

   Replica headroom by corner, schematic core with extracted bias. Written by datasheet/plots.py from rows replica_headroom_margin and replica_headroom_fast_hot_low of ``build/signoff/pirbb/spec/values.csv`` (signoff/pirbb.toml), with the limits of replica_headroom and replica_headroom_margin.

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
     - 12.028
     - 12.028
     - 12.028
     - dB
     - tt
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/step/tt`` of ``signoff/pirbb.toml``
   * - ``cmfb_phase_margin``
     - common-mode feedback loop phase margin
     - at least 45 deg
     - 66.178
     - 68.235
     - 70.105
     - deg
     - ff_cold
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/cmloop/ff_cold`` of ``signoff/pirbb.toml``
   * - ``startup``
     - time from the supply ramp to the replica bias settling within 1 percent
     - at most 10 us
     - 2.1272
     - 2.3918
     - 2.3918
     - us
     - tt
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/startup/tt`` of ``signoff/pirbb.toml``
   * - ``bandwidth_stretch``
     - closed-loop -3 dB bandwidth, extracted core
     - at least 40 MHz
     - 66.539
     - 93.023
     - 136.07
     - MHz
     - ss_hot
     - met (stretch)
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/ac/ss_hot`` of ``signoff/pirbb.toml``
   * - ``hd3_stretch``
     - third harmonic at 0.6 Vppd output and 2 MHz
     - at most -55 dBc
     - -88.658
     - -84.512
     - -75.24
     - dBc
     - ss_cold
     - met (stretch)
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/hd3/ss_cold`` of ``signoff/pirbb.toml``
   * - ``startup_tail_margin``
     - tail current over fixed-load current with the OTA inputs at 0.52 V, o1 high and the CMFB loads off
     - at least 1.2
     - 1.3762
     - 1.382
     - 1.3913
     -
     - ff_cold
     - met
     - schematic core with extracted bias
     - ``build/signoff/pirbb/spec/latch/ff_cold`` of ``signoff/pirbb.toml``
   * - ``replica_loop_phase_margin``
     - phase margin of the replica loop that holds vb at the o1 level, probed at vb
     - at least 60 deg
     - 65.172
     - 82.716
     - 90.054
     - deg
     - ff_cold
     - met
     - schematic core with extracted feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/rzloop/ff_cold`` of ``signoff/pirbb.toml``
   * - ``own_lu_b``
     - N+ areas of the four drawn cells with a part farther than 20 um from a substrate tie, by the project's own rule script
     - at most 0
     - 0
     - 0
     - 0
     -
     - tt
     - met
     - drawn core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/rules/tt`` of ``signoff/pirbb.toml``
   * - ``own_metal_space``
     - wide-metal spacing violations of the four drawn cells, by the project's own rule script
     - at most 0
     - 0
     - 0
     - 0
     -
     - tt
     - met
     - drawn core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/rules/tt`` of ``signoff/pirbb.toml``
   * - ``overload_recovery``
     - time from the end of a 1 us input overload at eight times full scale until the output is within 6 mV and vgz within 1 percent of their final values
     - at most 1000 ns
     - 39.421
     - 116.74
     - 208.53
     - ns
     - ss_hot
     - met
     - extracted core, feedback network, bias and CMFB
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
     - 34.205
     - 36.733
     - 39.673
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
     - 44 devices and 11 ports match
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
     - 1725 fF and 0 resistors of wiring in build/signoff/pirbb_core/netlists/pirbb_core.spice
     -
     -
     -
     - met
     - drawn core
     - ``build/signoff/pirbb_core/report.json`` of ``signoff/pirbb_core.toml``
   * - ``ratio_12db``
     - feedback leg over input leg, each through its switches, with gsel low, within 0.5 percent of the design ratio 4.064
     - 4.043 to 4.084
     - 4.0629
     - 4.0634
     - 4.0637
     -
     - ss_hot
     - met
     - extracted feedback network
     - ``build/signoff/pirbb_fbnet/spec/fbnet_ratio/ss_hot`` of ``signoff/pirbb_fbnet.toml``
   * - ``ratio_18db``
     - feedback leg over input leg, each through its switches, with gsel high, within 0.5 percent of the design ratio 8.127
     - 8.087 to 8.167
     - 8.1258
     - 8.1269
     - 8.1275
     -
     - ss_hot
     - met
     - extracted feedback network
     - ``build/signoff/pirbb_fbnet/spec/fbnet_ratio/ss_hot`` of ``signoff/pirbb_fbnet.toml``
   * - ``pirbb_fbnet.area_um2``
     - area of the drawn pirbb_fbnet
     - none
     - 3124.1
     - 3124.1
     - 3124.1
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
     - 364.6 fF and 0 resistors of wiring in build/signoff/pirbb_fbnet/netlists/pirbb_fbnet.spice
     -
     -
     -
     - met
     - drawn feedback network
     - ``build/signoff/pirbb_fbnet/report.json`` of ``signoff/pirbb_fbnet.toml``
   * - ``bias_current_error``
     - largest deviation of the four output currents from iref, each output held at the level of the block that it feeds
     - at most 5 %
     - 0.1837
     - 0.5233
     - 0.7586
     - \%
     - ff_cold
     - met
     - extracted bias
     - ``build/signoff/pirbb_bias/spec/bias_currents/ff_cold`` of ``signoff/pirbb_bias.toml``
   * - ``pirbb_bias.area_um2``
     - area of the drawn pirbb_bias
     - none
     - 3895.6
     - 3895.6
     - 3895.6
     - um2
     -
     - no limit
     - drawn bias
     - ``build/signoff/pirbb_bias/report.json`` of ``signoff/pirbb_bias.toml``
   * - ``drc``
     - DRC of pirbb_bias with the kit's KLayout deck
     - pass
     -
     - no violation
     -
     -
     -
     - met
     - drawn bias
     - ``build/signoff/pirbb_bias/report.json`` of ``signoff/pirbb_bias.toml``
   * - ``lvs``
     - LVS of pirbb_bias against the schematic
     - pass
     -
     - 15 devices and 7 ports match
     -
     -
     -
     - met
     - drawn bias
     - ``build/signoff/pirbb_bias/report.json`` of ``signoff/pirbb_bias.toml``
   * - ``pex``
     - wiring extracted from the layout of pirbb_bias
     - pass
     -
     - 670.5 fF and 0 resistors of wiring in build/signoff/pirbb_bias/netlists/pirbb_bias.spice
     -
     -
     -
     - met
     - drawn bias
     - ``build/signoff/pirbb_bias/report.json`` of ``signoff/pirbb_bias.toml``
   * - ``cmfb_cm_gain``
     - low-frequency gain from the output common mode to vcmfb, block alone into the two stage-1 CMFB loads, from a 10 mV step each way
     - -1.1 to -0.42 V/V
     - -0.55044
     - -0.5294
     - -0.50691
     - V/V
     - ss_hot
     - met
     - extracted CMFB
     - ``build/signoff/pirbb_cmfb/spec/cmfb_gain/ss_hot`` of ``signoff/pirbb_cmfb.toml``
   * - ``pirbb_cmfb.area_um2``
     - area of the drawn pirbb_cmfb
     - none
     - 1646.8
     - 1646.8
     - 1646.8
     - um2
     -
     - no limit
     - drawn CMFB
     - ``build/signoff/pirbb_cmfb/report.json`` of ``signoff/pirbb_cmfb.toml``
   * - ``drc``
     - DRC of pirbb_cmfb with the kit's KLayout deck
     - pass
     -
     - no violation
     -
     -
     -
     - met
     - drawn CMFB
     - ``build/signoff/pirbb_cmfb/report.json`` of ``signoff/pirbb_cmfb.toml``
   * - ``lvs``
     - LVS of pirbb_cmfb against the schematic
     - pass
     -
     - 13 devices and 7 ports match
     -
     -
     -
     - met
     - drawn CMFB
     - ``build/signoff/pirbb_cmfb/report.json`` of ``signoff/pirbb_cmfb.toml``
   * - ``pex``
     - wiring extracted from the layout of pirbb_cmfb
     - pass
     -
     - 160.4 fF and 0 resistors of wiring in build/signoff/pirbb_cmfb/netlists/pirbb_cmfb.spice
     -
     -
     -
     - met
     - drawn CMFB
     - ``build/signoff/pirbb_cmfb/report.json`` of ``signoff/pirbb_cmfb.toml``

.. figure:: pirbb_core_layout.png
   :width: 90%

   The drawn core, pirbb_core, 22797 um2 in ``build/signoff/pirbb_core/report.json``. Written by layout/plot_layout.py (make picture) from build/layout/pirbb_core.gds.

.. figure:: pirbb_fbnet_layout.png
   :width: 90%

   The drawn feedback network, pirbb_fbnet, 3124.1 um2 in ``build/signoff/pirbb_fbnet/report.json``. Written by layout/plot_layout.py (make picture) from build/layout/pirbb_fbnet.gds.

.. figure:: pirbb_bias_layout.png
   :width: 90%

   The drawn bias, pirbb_bias, 3895.6 um2 in ``build/signoff/pirbb_bias/report.json``. Written by layout/plot_layout.py (make picture) from build/layout/pirbb_bias.gds.

.. figure:: pirbb_cmfb_layout.png
   :width: 90%

   The drawn CMFB, pirbb_cmfb, 1646.8 um2 in ``build/signoff/pirbb_cmfb/report.json``. Written by layout/plot_layout.py (make picture) from build/layout/pirbb_cmfb.gds.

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
     - 0.2748
     - 0.2748
     - 2.4851
     - \%
     - ff_cold
     - met
     - model
     - ``build/signoff/pirbb/spec/model/ff_cold`` of ``signoff/pirbb.toml``
   * - ``model_gain``
     - closed-loop gain at 1 MHz of the real-number model, fitted to the blocks at the same corner
     - 11.7 to 12.3 dB
     - 12.003
     - 12.047
     - 12.085
     - dB
     - ff_cold
     - met
     - model
     - ``build/signoff/pirbb/spec/model/ff_cold`` of ``signoff/pirbb.toml``
   * - ``model_bandwidth_18db``
     - model -3 dB bandwidth at 18 dB against the transistors at the same corner
     - at most 10 %
     - 4.7185
     - 5.2056
     - 6.3078
     - \%
     - ss_cold
     - met
     - model
     - ``build/signoff/pirbb/spec/model/ss_cold`` of ``signoff/pirbb.toml``
   * - ``model_gain_18db``
     - closed-loop gain at 1 MHz and 18 dB of the real-number model, fitted to the blocks at the same corner
     - 17.76 to 18.36 dB
     - 17.956
     - 18.02
     - 18.072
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
     - 12.047
     - 12.057
     - 12.003
     - 12.085
   * - bw_mhz
     - 93.279
     - 100.05
     - 65.49
     - 139.45
   * - transistor_bw_mhz
     - 93.023
     - 100.38
     - 66.539
     - 136.07
   * - bw_error_pct
     - 0.2748
     - 0.33738
     - 1.576
     - 2.4851
   * - icarus_bw_mhz
     - 93.279
     - 100.05
     - 65.49
     - 139.45
   * - verilator_bw_mhz
     - 93.279
     - 100.05
     - 65.49
     - 139.45
   * - icarus_gain_db
     - 12.047
     - 12.057
     - 12.003
     - 12.085
   * - verilator_gain_db
     - 12.047
     - 12.057
     - 12.003
     - 12.085
   * - gain18_db
     - 18.02
     - 18.027
     - 17.956
     - 18.072
   * - bw18_mhz
     - 43.078
     - 46.411
     - 30.938
     - 65.779
   * - transistor_bw18_mhz
     - 45.443
     - 49.536
     - 32.47
     - 69.637
   * - bw_error18_pct
     - 5.2056
     - 6.3078
     - 4.7185
     - 5.5397
   * - icarus_bw18_mhz
     - 43.078
     - 46.411
     - 30.938
     - 65.779
   * - verilator_bw18_mhz
     - 43.078
     - 46.411
     - 30.938
     - 65.779
   * - icarus_gain18_db
     - 18.02
     - 18.027
     - 17.956
     - 18.072
   * - verilator_gain18_db
     - 18.02
     - 18.027
     - 17.956
     - 18.072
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
     - ``make multitone PARAMS=build/signoff/pirbb/spec/model/tt/pirbb_params.txt``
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
     - -89.38
   * - worst_product_mhz
     - 29.795
   * - worst_product_dbc
     - -85.74

I and Q pair
------------

pirbb_iq (cells/pirbb_iq.spice) is the matched pair for the I and Q paths of the receiver. It contains two channels, each with its own pirbb_bias, pirbb_core, pirbb_cmfb and pirbb_fbnet, and one gsel input that sets the gain of both. The tail gate nbias and the output-sink gate ib_out of the two channels are joined, so both reference diodes carry the bias currents of both channels and only the output devices of each mirror differ between I and Q. You drive each channel as a single pirbb, with its own reference current at iref_i or iref_q.

.. list-table:: Ports of cells/pirbb_iq.spice
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``
     - supply
     - positive supply of both channels
   * - ``vss``
     - supply
     - ground
   * - ``inp_i``
     - input
     - positive input of the I channel
   * - ``inn_i``
     - input
     - negative input of the I channel
   * - ``outp_i``
     - output
     - positive output of the I channel
   * - ``outn_i``
     - output
     - negative output of the I channel
   * - ``inp_q``
     - input
     - positive input of the Q channel
   * - ``inn_q``
     - input
     - negative input of the Q channel
   * - ``outp_q``
     - output
     - positive output of the Q channel
   * - ``outn_q``
     - output
     - negative output of the Q channel
   * - ``iref_i``
     - input
     - reference current of the I channel's bias
   * - ``iref_q``
     - input
     - reference current of the Q channel's bias
   * - ``vcm``
     - input
     - common-mode reference of both CMFBs
   * - ``gsel``
     - input
     - gain select of both channels

The sampled rows take 50 fixed-seed mismatch samples at tt. For them, the figure column gives the statistic that signoff judged, or the worst sample where every sample must hold, and the mean, sigma and range are taken here from the figure that each sample's run folder prints. The other rows give their worst corner and the range over the corners.

.. list-table:: Rows of the pair
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Unit
     - At
     - Mean
     - Sigma
     - Range
     - Status
     - Netlist
     - Run (worst)
   * - ``iq_gain_mismatch``
     - 3sigma -0.099 to 0.099 dB
     - -0.068711 to 0.062678
     - dB
     - tt, 3sigma of 50 samples
     - -0.0030168
     - 0.021898
     - -0.055845 to 0.06404
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/iq/tt_sample_1`` to ``tt_sample_50`` of ``signoff/pirbb.toml``
   * - ``iq_gain_mismatch_18db``
     - 3sigma -0.099 to 0.099 dB
     - -0.067633 to 0.062961
     - dB
     - tt gsel_level=1, 3sigma of 50 samples
     - -0.0023363
     - 0.021766
     - -0.05645 to 0.050538
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/iq/tt_gsel_level_1_sample_1`` to ``tt_gsel_level_1_sample_50`` of ``signoff/pirbb.toml``
   * - ``iq_phase_mismatch``
     - 3sigma -0.99 to 0.99 deg
     - -0.23756 to 0.25098
     - deg
     - tt, 3sigma of 50 samples
     - 0.006708
     - 0.081424
     - -0.17408 to 0.13778
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/iq/tt_sample_1`` to ``tt_sample_50`` of ``signoff/pirbb.toml``
   * - ``iq_phase_mismatch_18db``
     - 3sigma -0.99 to 0.99 deg
     - -0.3505 to 0.35382
     - deg
     - tt gsel_level=1, 3sigma of 50 samples
     - 0.0016603
     - 0.11739
     - -0.24046 to 0.23713
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/iq/tt_gsel_level_1_sample_1`` to ``tt_gsel_level_1_sample_50`` of ``signoff/pirbb.toml``
   * - ``image_rejection``
     - every sample at least 40 dB
     - 47.273
     - dB
     - tt sample 16
     - 59.643
     - 5.458
     - 47.273 to 71.176
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/iq/tt_sample_16`` of ``signoff/pirbb.toml``
   * - ``image_rejection_18db``
     - every sample at least 40 dB
     - 49.005
     - dB
     - tt gsel_level=1 sample 16
     - 58.201
     - 4.6067
     - 49.005 to 67.342
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/iq/tt_gsel_level_1_sample_16`` of ``signoff/pirbb.toml``
   * - ``iq_function``
     - 11.7 to 12.3 dB
     - 12.072
     - dB
     - ff_cold
     -
     -
     - 11.981 to 12.072
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/iq/ff_cold`` of ``signoff/pirbb.toml``
   * - ``iq_function_18db``
     - 17.76 to 18.36 dB
     - 17.948
     - dB
     - ss_hot gsel_level=1
     -
     -
     - 17.948 to 18.066
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/iq/ss_hot_gsel_level_1`` of ``signoff/pirbb.toml``
   * - ``power_iq``
     - at most 6.4 mW
     - 2.7924
     - mW
     - tt
     -
     -
     -
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/power_iq/tt`` of ``signoff/pirbb.toml``
   * - ``iq_iref_imbalance``
     - at most 0.05 deg
     - 0.039972
     - deg
     - ss_hot
     -
     -
     - 0.015137 to 0.039972
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/iq_iref/ss_hot`` of ``signoff/pirbb.toml``
   * - ``iq_iref_imbalance_18db``
     - at most 0.05 deg
     - 0.029063
     - deg
     - ss_hot gsel_level=1
     -
     -
     - 0.011604 to 0.029063
     - met
     - extracted core, feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/iq_iref/ss_hot_gsel_level_1`` of ``signoff/pirbb.toml``
   * - ``iq_tail_difference``
     - sigma at most 0.7 %
     - 0.2875
     - \%
     - tt, sigma of 50 samples
     - -0.0072426
     - 0.2875
     - -0.52053 to 1.0445
     - met
     - schematic core with extracted feedback network, bias and CMFB
     - ``build/signoff/pirbb/spec/iq_tails/tt_sample_1`` to ``tt_sample_50`` of ``signoff/pirbb.toml``

The least image rejection of any sample is 47.273 dB, in sample 16 at 12 dB (``build/signoff/pirbb/spec/iq/tt_sample_16``), against the limit of every sample at least 40 dB.

.. figure:: plots/iq_gain.png
   :width: 70%

   I-to-Q gain difference at 1 MHz of the 50 samples at 12 dB and 50 samples at 18 dB, extracted core, feedback network, bias and CMFB, with the three-sigma budget of -0.099 to 0.099 dB. Written by datasheet/plots.py from gain_diff_db of ``build/signoff/pirbb/spec/iq/tt_sample_1`` to ``tt_sample_50`` and ``build/signoff/pirbb/spec/iq/tt_sample_1`` to ``tt_sample_50`` and ``build/signoff/pirbb/spec/iq/tt_gsel_level_1_sample_1`` to ``tt_gsel_level_1_sample_50`` and ``build/signoff/pirbb/spec/iq/tt_gsel_level_1_sample_1`` to ``tt_gsel_level_1_sample_50`` (signoff/pirbb.toml).

.. figure:: plots/iq_phase.png
   :width: 70%

   I-to-Q phase difference at 25 MHz of the 50 samples at 12 dB and 50 samples at 18 dB, extracted core, feedback network, bias and CMFB, with the three-sigma budget of -0.99 to 0.99 deg. Written by datasheet/plots.py from phase_diff_deg of ``build/signoff/pirbb/spec/iq/tt_sample_1`` to ``tt_sample_50`` and ``build/signoff/pirbb/spec/iq/tt_sample_1`` to ``tt_sample_50`` and ``build/signoff/pirbb/spec/iq/tt_gsel_level_1_sample_1`` to ``tt_gsel_level_1_sample_50`` and ``build/signoff/pirbb/spec/iq/tt_gsel_level_1_sample_1`` to ``tt_gsel_level_1_sample_50`` (signoff/pirbb.toml).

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
     - caught by spec:gain: 17.88485 dB (at least 11.7, at most 12.3) at ff_cold; 4 values from 17.65 to 17.885, 4 outside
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
     - caught by spec:own_lu_b: 68 (at most 0) at tt; 4 values from 68 to 68, 4 outside
   * - ``wrong_12db_tap_model``
     - ``tests/faults/wrong_12db_tap.patch``
     - ``spec:model_gain``
     - caught
     - caught by spec:model_gain: 17.8922 dB (at least 11.7, at most 12.3) at ff_cold; 4 values from 17.66 to 17.892, 4 outside
   * - ``plain_drivers``
     - ``tests/faults/plain_drivers.patch``
     - ``spec:gain_change_overlap``
     - caught
     - caught by spec:gain_change_overlap: -1.432 ns (at least 0.5) at ss_hot; 4 values from -1.432 to -0.8375, 4 outside
   * - ``swapped_taps``
     - ``tests/faults/swapped_taps.patch``
     - ``spec:gain_18db``
     - caught
     - caught by spec:gain_18db: 12.4259 dB (at least 17.76, at most 18.36) at ff_cold gsel_level=1; 4 values from 12.426 to 12.812, 4 outside
   * - ``q_gsel_low``
     - ``tests/faults/q_gsel_low.patch``
     - ``spec:iq_function_18db``
     - caught
     - caught by spec:iq_function_18db: 11.98137 dB (at least 17.76, at most 18.36) at ss_hot gsel_level=1; 4 values from 11.981 to 12.072, 4 outside
   * - ``unjoined_tail``
     - ``tests/faults/unjoined_tail.patch``
     - ``spec:iq_iref_imbalance``
     - caught
     - caught by spec:iq_iref_imbalance: 0.8148071 deg (at most 0.05) at ss_hot; 4 values from 0.46433 to 0.81481, 4 outside

What was not run or not met
---------------------------

``make datasheet`` runs no sign-off itself. It reads the runs named above, which ended SIGNOFF OPEN for ``signoff/pirbb.toml``, SIGNOFF PASS for ``signoff/pirbb_core.toml``, SIGNOFF PASS for ``signoff/pirbb_fbnet.toml``, SIGNOFF PASS for ``signoff/pirbb_bias.toml`` and SIGNOFF PASS for ``signoff/pirbb_cmfb.toml``. The crossings beyond the locked corners (``make crossings``) are not part of those runs, so no figure here comes from them. The HD3 sweep is not a row and judges nothing.

These rows are not met:

- ``zero_placement_fast_hot_low``: 0.83787 at ff_cold temp=85 vdd=1.08, limit 0.9 to 1.1, extracted core, feedback network, bias and CMFB

signoff reports these checks as failed, not run or not applicable, or notes what they left out:

- ``signoff/pirbb.toml``, logic, liberty, arcs, reference: not applicable, no Liberty is given, and [[spec]] rows judge the model: pirbb is an analog amplifier: its rows judge transistor benches and a real-number SystemVerilog model, and it has no timing arcs for Liberty to describe
- ``signoff/pirbb.toml``, rebuilt: not applicable, no [[rebuilt]] view is listed
- ``signoff/pirbb.toml``, goals: not applicable, no [[goal]] has a bound
- ``signoff/pirbb.toml``, spec: zero_placement_fast_hot_low is unmet and recorded as out of reach: records/zero_placement_fast_hot_low_attempt_1.txt, records/zero_placement_fast_hot_low_attempt_2.txt, records/zero_placement_fast_hot_low_attempt_3.txt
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
- ``signoff/pirbb_bias.toml``, lef: not applicable, no block is handed over with a LEF
- ``signoff/pirbb_bias.toml``, rebuilt: not applicable, no [[rebuilt]] view is listed
- ``signoff/pirbb_bias.toml``, goals: not applicable, no [[goal]] has a bound
- ``signoff/pirbb_bias.toml``, faults: not applicable, no [[fault]] is listed for this run
- ``signoff/pirbb_bias.toml``, drc: density rules run only on cells with density = true
- ``signoff/pirbb_bias.toml``, drc: antenna rules are not run
- ``signoff/pirbb_bias.toml``, pex: wire resistance is extracted only where parasitics = "rc"
- ``signoff/pirbb_bias.toml``, spec: mismatch was not simulated
- ``signoff/pirbb_cmfb.toml``, lef: not applicable, no block is handed over with a LEF
- ``signoff/pirbb_cmfb.toml``, rebuilt: not applicable, no [[rebuilt]] view is listed
- ``signoff/pirbb_cmfb.toml``, goals: not applicable, no [[goal]] has a bound
- ``signoff/pirbb_cmfb.toml``, faults: not applicable, no [[fault]] is listed for this run
- ``signoff/pirbb_cmfb.toml``, drc: density rules run only on cells with density = true
- ``signoff/pirbb_cmfb.toml``, drc: antenna rules are not run
- ``signoff/pirbb_cmfb.toml``, pex: wire resistance is extracted only where parasitics = "rc"
- ``signoff/pirbb_cmfb.toml``, spec: decks with kit devices that are in no layout: cmfb_gain (2)
- ``signoff/pirbb_cmfb.toml``, spec: mismatch was not simulated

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
     - out of reach after three recorded attempts (records/zero_placement_fast_hot_low_attempt_1.txt to 3): 0.838 in the last run on the extracted core (best figure 0.846, before the tail mirror grew) against 0.9 to 1.1, because Rz gm6/(1 + CL/Cc) spans a factor of 1.22 over this crossing and ss_cold and no whole number of M8 or M10 fingers fits both
   * - ``pirbb_iq_layout``
     - the drawn pair (both channels mirrored about one axis, the joined references routed between them, its own analog configuration) and the crosstalk row on its extracted top are not built yet: every pair bench simulates the extracted leaves of both channels, so no simulation sees coupling between the channels' wiring
