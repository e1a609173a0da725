# pirbb

pirbb is the baseband amplifier of a direct-conversion receiver on IHP SG13G2. It comes as one channel (pirbb, the I channel) and as a matched pair (pirbb_iq, the I and Q channels), so that the receiver's image rejection is set by the pair's match. Each channel is a fully differential inverting amplifier with two gain settings, 4 (12.04 dB) and 8 (18.06 dB), selected by the CMOS input gsel, and at least 25 MHz of bandwidth at either. It drives the channel ADC. Its core is a two-stage Miller OTA. The nulling resistor of each Miller branch is a triode PMOS (M8) whose gate is set by a replica of the output device and of M8 itself, so that Rz tracks (1 + CL/Cc)/gm6 and the left-half-plane zero stays on the output pole. Every device is a kit device: sg13_lv MOS, rppd resistors and cap_cmim capacitors.

```
          Rf, switched string                       vdd   iref  vcm
        +-----/\/\/\------+                          |     |     |
 inp --Rin--+  +--------+ |                     +----------+     |
            +--|- core  +-+--- outp --+-- 1 pF  |   bias   |     |
            +--|+  OTA  +-+--- outn --+-- 1 pF  +----------+     |
 inn --Rin--+  +---+----+ |            |          | ib_* currents  |
        +-----/\/\/\------+     +------+-----+    |                |
                   ^ vcmfb      |    cmfb    |<---+<---------------+
                   +------------+ (R sense)  |
                                +------------+

 outp --[4 units]-- f4 --[4 units]-- f8          each side alike
                    |                |
                    S4 (12 dB)       S8 (18 dB)
                    |                |
 inp --[Rin]--[Sin]-+---- sump ------+

 gsel --> two inverters --> skewed drivers --> gates of S4 and S8
```

Every block is transistors, and the whole amplifier is simulated in ngspice at every locked corner. Every leaf is drawn: the OTA core (pirbb_core), the switched feedback network (pirbb_fbnet), the bias (pirbb_bias) and the CMFB (pirbb_cmfb). Every bench that instantiates pirbb, pirbb_iq or a leaf simulates their extracted netlists, and only the benches that wire the core's own leaves to probe their devices by name run on the schematic.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, vss is ground |
| inp, inn | input | differential input, DC-coupled at vcm, driven from 50 Ohm |
| outp, outn | output | differential output at vcm, 1 pF each; outp - outn = -4 (inp - inn) with gsel low, -8 (inp - inn) with gsel high |
| gsel | input | gain select, a gate load only: low (below 0.3 vdd) gives 12 dB, high (above 0.7 vdd) gives 18 dB; it may change at any time, with a signal present |
| iref | input | 10 uA pushed into the pin by the bench, sunk by the IP |
| vcm | input | 0.65 V common-mode reference, gate load only |

## Blocks

| Cell | File | Contents |
|---|---|---|
| pirbb_bias | cells/pirbb_bias.spice | cascoded NMOS reference for iref, four cascoded PMOS mirrors of 10 uA, drawn by layout/pirbb_bias.tcl |
| pirbb_stage1 | cells/pirbb_stage1.spice | NMOS input pair, 250 uA tail mirrored 1:25 at 1000 um2 from its reference (gate nbias, a port), PMOS loads split 3/4 fixed and 1/4 on vcmfb |
| pirbb_stage2 | cells/pirbb_stage2.spice | PMOS common-source M6, NMOS sinks M7, Cc in series with the triode M8 (well fed from vgz), output-stage replica M6r over M7r, output common-mode sense |
| pirbb_rzbias | cells/pirbb_rzbias.spice | replica stack M11 (copy of M6), M10 (copy of M8, well fed from vgz), sink M9, and the error amplifier that holds the replica at the output level, sets vgz |
| pirbb_cmfb | cells/pirbb_cmfb.spice | 170 kOhm rppd sense with bypass caps, degenerated NMOS error pair with 30 uA half tails, vcmfb diode, drawn by layout/pirbb_cmfb.tcl |
| pirbb_fbnet | cells/pirbb_fbnet.spice | per side Rin of one 1 kOhm rppd unit (2.8 um x 10.5 um) with the always-on PMOS Sin, a string of eight units 1.7 percent longer, tapped after four, the PMOS switches S4 and S8 to the summing node, and the gsel buffer with its skewed drivers, drawn by layout/pirbb_fbnet.tcl |
| pirbb_core | cells/pirbb_core.spice | stage1, stage2 and rzbias, drawn by layout/pirbb_core.tcl, nbias labelled on its left edge |
| pirbb | cells/pirbb.spice | one channel, nbias on a net of its own |
| pirbb_iq | cells/pirbb_iq.spice | two channels with nbias and ib_out joined |

## The I and Q pair

pirbb_iq (cells/pirbb_iq.spice) wires two of each leaf, with one gsel, vcm, vdd and vss for both channels. The two channels join the stage-1 tail gate nbias and the stage-2 sink gate ib_out. Each channel's pirbb_bias still feeds its own reference devices, so a joined node carries both bias currents and sits at their mean, and only the output devices (the tail M5 and the sinks M7) differ between I and Q. A difference between iref_i and iref_q therefore moves both channels alike. The tail mirror is drawn at 1000 um2 for that match. pirbb leaves nbias on a net of its own, so the single channel is unchanged.

```
                 +--------------------------------+
 iref_i -------->| I: pirbb_bias    pirbb_core    |---> outp_i, outn_i
 inp_i, inn_i -->|    pirbb_cmfb    pirbb_fbnet   |
                 +--------------------------------+
                      |ib_out     |nbias     ^  ^
                      |           |          |  |
                    joined      joined       |  +---- gsel
                      |           |          +------- vcm
                      |           |          |  |
                 +--------------------------------+
 iref_q -------->| Q: pirbb_bias    pirbb_core    |---> outp_q, outn_q
 inp_q, inn_q -->|    pirbb_cmfb    pirbb_fbnet   |
                 +--------------------------------+
```

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | shared by both channels, 1.08 to 1.32 V |
| inp_i, inn_i, inp_q, inn_q | input | differential inputs of I and Q, DC-coupled at vcm, each driven from 50 Ohm |
| outp_i, outn_i, outp_q, outn_q | output | differential outputs, 1 pF each, inverting as pirbb's |
| iref_i, iref_q | input | 10 uA each, pushed into the pin and sunk by the IP |
| vcm | input | 0.65 V, gate load only |
| gsel | input | gain select for both channels, as pirbb's |

The replica loop holds vb at the o1 level, so the stack current is I6 times 8/60 and the zero tracks the output pole without an absolute current. The n-wells of M8 and M10 are fed from vgz, so both see the same forward bias, and the replica stack keeps every device saturated at 1.08 V, slow and cold. doc/design_notes.rst describes the replica, its attempts and the failures met while drawing the core.

Every size comes from `make sizing`: sizing/size_pirbb.py picks fingers from gm/ID or current-density targets and resistor lengths from resistance targets, on device tables that sizing/tables.py simulates from the kit's models, and its tests check that the cells carry those sizes. The reason for every size stands beside the device.

## Layout

![drawn core](doc/pirbb_core_layout.png)

The core is 306 um by 74.5 um: stage 1 (105 um by 48.2 um) on the left, stage 2 in the middle with the two Miller capacitors side by side, and the replica with its two loop capacitors on the right. The input pair and the stage-1 loads are interdigitated rows with dummies, M6p and M6n share two palindromic rows, M6r sits in the row above them in their well and M11 level with the upper row in the replica cell, all in the same orientation, M8p, M8n and M10 sit in one row, each in its own n-well, the sinks M7 are drawn at L = 3 um and the fixed stage-1 loads at 2 um, the replica sinks M7r are split over the four ends of the M7 rows, and every port is labelled on metal at the cell's edge. The tail mirror fills four rows of 5 um by 2 um fingers at the bottom of stage 1. The reference and its cascode take the middle of the two inner rows, and M5 has 26 fingers in each outer row and 12 on each side of the reference in the inner rows, so M5 shares the reference's centroid. xm4b sits at the left end of the top tail row. nbias, the tail gate that two channels join, has its port on the left edge 6.5 um below ib_tail. doc/pirbb_core_layout.png is written by layout/plot_layout.py (`make picture`).

![drawn feedback network](doc/pirbb_fbnet_layout.png)

The feedback network is 78.2 um by 39.95 um. Its 18 resistor units, 2.8 um wide, lie in one row with a dummy at each end. Rin is 10.5 um long and every Rf unit and both dummies 10.68 um, all centred on one line, and Rin's Metal2 straps reach 0.09 um further in to its ends. The p and n units alternate, and Rin takes the middle pair with the first four Rf units of each side around it and the last four outside them, which keeps both sides and both settings on Rin's centroid under a gradient. Above the row, each side's Sin, S4 and S8 sit in one n-well on that side's summing node, cut from the same 4 um finger (32, 8 and 4 fingers), with Sin on the outside and S4 and S8 next to the axis. The gsel buffer and the drivers sit above the switches, the PMOS in an n-well on vdd and the NMOS next to a substrate tie. The inputs, sump and gsel have their ports on the left edge, and sumn and the outputs on the right. doc/pirbb_fbnet_layout.png is written by the same script.

![drawn bias](doc/pirbb_bias_layout.png)

The bias is 62.5 um by 62.3 um. The NMOS reference lies over the vss rail: mn1 and mn3 share two rows whose order is swapped between them, and mn2 and its copy mn4 share a third row as mn2, mn4, mn4, mn2, each part on its own diffusion. The rppd xrp lies between a substrate tie and the n-well. The well holds two mirror rows, where mp1, mp3, mp5, mp7 and mp9 alternate in two-finger units, and two cascode rows of four-finger parts. Every row reads the same from either end and ends in dummies. The cascode drains meet in a channel under the vdd rail and leave as ib_tail, ib_out, ib_rep and ib_cm on the right edge, and iref has its port on the left edge.

![drawn CMFB](doc/pirbb_cmfb_layout.png)

The CMFB is 46.0 um by 35.8 um. The tail row runs along the bottom and holds the half tails with their reference in the middle, in mirrored halves that share one centroid. The error pair lies above it as xm1, xm2, xm2, xm1 between dummies, with the degeneration resistor on its source level beside it and the reference cascode over the tail's reference. The two 170 kOhm sense resistors lie on their sides one above the other with their ends on the right, where the ports outp and outn sit, and the two sense capacitors stand side by side under them. The diode loads are an interleaved row in an n-well under the vdd rail. ib_cm, vcm and vcmfb have their ports on the left edge.

The pair is not drawn as one cell yet. Its benches simulate the four extracted leaves of each channel, wired by cells/pirbb_iq.spice, so the coupling between the channels' wiring is not simulated (see Open items).

## Getting started

You need ngspice, Magic, Icarus Verilog, Verilator 5, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with its venv module (the Debian and Ubuntu package python3-venv), a Python with the klayout module in $PYTHON_EXE (default /opt/eda/bin/python3), and `signoff`, the project's sign-off command, which the project needs and does not provide.

`make setup`, which every target below runs first, makes a virtual environment of the project's own in build/venv and installs the packages of requirements.txt into it, so that a system Python that refuses pip installs (PEP 668) does no harm. The Makefile puts build/venv/bin first on PATH, so the post scripts that signoff runs use that Python too. If you run `signoff` by hand, put build/venv/bin first on your PATH as well.

| Command | What it does |
|---|---|
| `make typ` | runs the whole amplifier on the schematic at the typical corner, one bench after another |
| `make test` | builds the GDS files, runs the tests (pytest) side by side with `signoff run` on the four drawn cells' configurations, each into its own log under build/logs, then `signoff run` on signoff/pirbb.toml |
| `make layout` | builds the GDS files of the four drawn cells into build/layout, runs signoff's drc, lvs and pex on each, and the project's own rule script on all four |
| `make model` | fits the model to the blocks at tt and runs it in Icarus and Verilator, through the model bench |
| `make datasheet` | writes doc/datasheet.rst and its plots from the last runs of the configurations in signoff/, and runs its own HD3 sweeps side by side, one single-threaded ngspice run a core |

Other targets: `make gds` builds the GDS files alone (`make gds DRAWN=fbnet` only that cell's), `make rules` runs the own rule script, `make picture` redraws the layout pictures, `make sizing` prints the device sizes and the budget tables, `make corners` runs the five sign-off configurations, `make crossings` runs the benches at fast process, 85 C and 1.08 V and with the passives at the corner opposite the transistors, and `make pending` lists what is open. `make multitone` runs the model under 16 tones and writes model/multitone_record.txt, and `make twotone` compares the model's two-tone intermodulation with the transistors at tt, outside CI. Both run `make model` first, unless you name a parameter file with PARAMS=FILE.

## Sign-off

`signoff` judges the project. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list (signoff/pending), which CI prints.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/pirbb.toml | models | every row of the locked limits (an unchanged copy, signoff/pirbb.limits.toml) and of the project, at tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -40 C), at both gain settings, with every leaf extracted from its layout, the pair's rows, the model's agreement with the transistors, and the planted faults wrong_12db_tap, wrong_12db_tap_model, swapped_taps, plain_drivers, cmfb_sign, cmfb_sign_cmloop, lost_tie, q_gsel_low and unjoined_tail |
| signoff/pirbb_core.toml | analog | DRC (the kit's KLayout deck), LVS (Magic and netgen) and extraction of the drawn core, and the loop gain of the extracted core into its real load at tt, ss_hot and ff_cold |
| signoff/pirbb_fbnet.toml | analog | DRC, LVS and extraction of the drawn feedback network, and the ratio of the feedback leg to the input leg, each through its switches, at both settings of the extracted network at tt, ss_hot and ff_cold (benches/fbnet_ratio.sp) |
| signoff/pirbb_bias.toml | analog | DRC, LVS and extraction of the drawn bias, and its four output currents against iref, each output held at the level that the amplifier puts on it (benches/bias_currents.sp) |
| signoff/pirbb_cmfb.toml | analog | DRC, LVS and extraction of the drawn CMFB, and its DC gain from the output common mode to vcmfb, loaded by the two stage-1 CMFB loads (benches/cmfb_gain.sp) |

`bash .ci/run` on a fresh clone, with an empty HOME and a read-only copy of shared beside it, took 22 min 57 s on this 8-core machine: 470 tests passed, the four drawn cells' configurations gave SIGNOFF PASS and signoff/pirbb.toml SIGNOFF OPEN, and `make multitone` and `make datasheet` rebuilt the record and every plot byte-identical. The last runs of the four drawn cells' configurations gave SIGNOFF PASS. The last run of signoff/pirbb.toml gave SIGNOFF OPEN: 67 of its 68 rows are met and all nine faults are caught, and the one open row, zero_placement_fast_hot_low, stands on signoff/pending as out of reach (see Open items). signoff's own table gives the netlist of every row as "configured", the netlists that the configuration names, and every leaf of pirbb and pirbb_iq is named there with its layout. The benches that wire the core's leaves themselves (headroom, latch, rzloop, zero_schematic, iq_tails) run the core on its schematic with the other leaves extracted, which that table cannot show, so the results below name the netlist from the run folders.

## Results

Every figure below comes from the last `signoff run signoff/pirbb.toml` (the run that `make test` makes), and is the worst over the four corners unless a corner is named. The run column names the run folder under build/signoff/pirbb/spec that holds the worst figure, and a folder of the 18 dB setting ends in gsel_level_1. "Extracted" means the bench simulates the extracted netlists of all four drawn leaves (pirbb_core, pirbb_fbnet, pirbb_bias and pirbb_cmfb). "Schematic" means the bench wires the core's leaf cells itself, from their schematics, so that it can probe their devices by name, with the other leaves extracted. "Model" means the real-number model, fitted at that corner to block simulations on the extracted leaves. doc/datasheet.rst gives the least, typical and greatest figure of every row as well.

The rows of the specification, at both settings. Every 18 dB row has the limit of its 12 dB row, except the gain window, which is 18.06 dB within 0.3 dB.

| Row | Limit | 12 dB (gsel low) | Run | 18 dB (gsel high) | Run | Netlist | Status |
|---|---|---|---|---|---|---|---|
| gain, gain_18db | 11.7 to 12.3 dB, 17.76 to 18.36 dB | 12.072 dB | ac/ff_cold | 17.948 dB | ac/ss_hot_gsel_level_1 | extracted | met |
| bandwidth, bandwidth_18db | at least 25 MHz | 66.5 MHz | ac/ss_hot | 32.5 MHz | ac/ss_hot_gsel_level_1 | extracted | met |
| phase_margin, phase_margin_18db | at least 55 deg | 60.2 deg | loop/ff_cold | 70.3 deg | loop/ff_cold_gsel_level_1 | extracted | met |
| hd3, hd3_18db | at most -45 dBc | -75.2 dBc | hd3/ss_cold | -75.7 dBc | hd3/ss_hot_gsel_level_1 | extracted | met |
| noise, noise_18db | at most 14 nV/rtHz | 11.18 nV/rtHz | noise/ss_hot | 10.27 nV/rtHz | noise/ss_hot_gsel_level_1 | extracted | met |
| offset, offset_18db | sigma at most 3 mV | 1.03 mV | offset/tt_sample_1 to 50 | 0.93 mV | offset/tt_gsel_level_1_sample_1 to 50 | extracted, tt, 50 samples | met |
| power, power_18db | at most 3.2 mW | 1.396 mW | power/tt | 1.399 mW | power/tt_gsel_level_1 | extracted, tt | met |
| function_typical | 11.7 to 12.3 dB | 12.028 dB | step/tt | | | extracted, tt | met |
| function, function_18db | 11.7 to 12.3 dB, 17.76 to 18.36 dB | 12.071 dB | step/ff_cold | 17.945 dB | step/ss_hot_gsel_level_1 | extracted | met |
| cmfb_phase_margin | at least 45 deg | 66.2 deg | cmloop/ff_cold | | | extracted | met |
| startup | at most 10 us | 2.39 us | startup/tt | | | extracted | met |
| replica_headroom | at least 0 mV | 46.7 mV | headroom/ss_cold | | | schematic | met |
| model_bandwidth, model_bandwidth_18db | at most 10 % | 2.49 % | model/ff_cold | 6.31 % | model/ss_cold | model | met |
| bandwidth_stretch | at least 40 MHz | 66.5 MHz | ac/ss_hot | | | extracted | met (stretch) |
| hd3_stretch | at most -55 dBc | -75.2 dBc | hd3/ss_cold | | | extracted | met (stretch) |

The 18 dB figures of the rows without an 18 dB column are not rows: the CMFB, the start-up and the replica do not see gsel. The offset rows take mismatch on the extracted leaves, whose fingers are separate devices that draw their own mismatch. The figure of merit, the closed-loop gain at tt as a ratio times the least bandwidth times the 1 pF load over the power at tt, is 190.4 MHz pF/mW at 12 dB and 184.7 MHz pF/mW at 18 dB (doc/datasheet.rst, from the same run).

The I and Q pair's rows, on pirbb_iq with both channels driven alike from 50 Ohm into 1 pF each. The gain and phase rows judge the mean plus and minus three sigma over 50 fixed-seed samples at tt against three times the sigma budget, so a systematic I-to-Q error counts as well. The image rejection is 10 log10(4/|e|^2) of the complex error e = H_Q/H_I - 1, the least over 1, 10 and 25 MHz.

| Row | Limit | 12 dB (gsel low) | Run | 18 dB (gsel high) | Run | Netlist | Status |
|---|---|---|---|---|---|---|---|
| iq_gain_mismatch, iq_gain_mismatch_18db | mean and 3 sigma within -0.099 to 0.099 dB at 1 MHz | -0.069 to 0.063 dB (sigma 0.022 dB) | iq/tt_sample_1 to 50 | -0.068 to 0.063 dB (sigma 0.022 dB) | iq/tt_gsel_level_1_sample_1 to 50 | extracted, tt, 50 samples | met |
| iq_phase_mismatch, iq_phase_mismatch_18db | mean and 3 sigma within -0.99 to 0.99 deg at 25 MHz | -0.24 to 0.25 deg (sigma 0.081 deg) | iq/tt_sample_1 to 50 | -0.35 to 0.35 deg (sigma 0.117 deg) | iq/tt_gsel_level_1_sample_1 to 50 | extracted, tt, 50 samples | met |
| image_rejection, image_rejection_18db | every sample at least 40 dB | 47.3 dB | iq/tt_sample_16 | 49.0 dB | iq/tt_gsel_level_1_sample_16 | extracted, tt, 50 samples | met |
| iq_function, iq_function_18db | 11.7 to 12.3 dB, 17.76 to 18.36 dB, both channels | 12.072 dB | iq/ff_cold | 17.948 dB | iq/ss_hot_gsel_level_1 | extracted | met |
| iq_iref_imbalance, iq_iref_imbalance_18db | at most 0.05 deg with iref_q 5 percent high | 0.040 deg | iq_iref/ss_hot | 0.029 deg | iq_iref/ss_hot_gsel_level_1 | extracted | met |
| power_iq | at most 6.4 mW | 2.792 mW | power_iq/tt | | | extracted, tt | met |
| iq_tail_difference | sigma at most 0.7 % | 0.29 % | iq_tails/tt_sample_1 to 50 | | | schematic, tt, 50 samples | met |

doc/datasheet.rst has an I and Q section with histograms of the 50 samples' gain and phase differences at both settings (doc/plots/iq_gain.png and doc/plots/iq_phase.png) and the sample with the least image rejection.

The project adds rows of its own, from the reviews of the plan, of the replica, of the second gain setting and of the pair:

| Row | Limit | Worst figure | Netlist, corner | Run | Status |
|---|---|---|---|---|---|
| gain_gsel_low | 11.7 to 12.3 dB | 12.072 dB | extracted, gsel at 0.3 vdd, ff_cold | ac/ff_cold_gsel_level_0.3 | met |
| gain_gsel_high | 17.76 to 18.36 dB | 17.948 dB | extracted, gsel at 0.7 vdd, ss_hot | ac/ss_hot_gsel_level_0.7 | met |
| gsel_sweep_gain_max | at most 8.3 | 8.004 | extracted, gsel from 0.2 to 0.8 V, ff_cold | gsel_sweep/ff_cold | met |
| gsel_sweep_gain_min | at least 3.8 | 3.961 | extracted, the same sweep, ss_hot | gsel_sweep/ss_hot | met |
| gain_change | at most 200 ns | 77.5 ns | extracted, ss_hot | gain_change/ss_hot | met |
| gain_change_excursion | at most 250 mV | 153.2 mV | extracted, ss_cold | gain_change/ss_cold | met |
| gain_change_glitch | at most 50 mV | 0.03 mV | extracted, ss_cold | gain_change/ss_cold | met |
| gain_change_overlap | at least 0.5 ns | 1.20 ns | extracted feedback network alone, ff_cold | switch_overlap/ff_cold | met |
| gain_18db_fast_hot_low | 17.76 to 18.36 dB | 17.919 dB | extracted, ff process, 85 C, 1.08 V | ac/ff_cold_gsel_level_1_temp_85_vdd_1.08 | met |
| gain_18db_mismatch | every one of 20 samples within 17.76 to 18.36 dB | 17.917 dB | extracted, ss_hot, 20 samples | ac/ss_hot_gsel_level_1_sample_12 | met |
| input_cm_low, input_cm_high | 11.7 to 12.3 dB | 12.070 dB, 12.068 dB | extracted, input 50 mV below and above vcm, ff_cold | input_cm/ff_cold_input_cm_offset_-0.05 | met |
| input_cm_low_18db, input_cm_high_18db | 17.76 to 18.36 dB | 17.942 dB, 17.939 dB | extracted, the same, ss_hot | input_cm/ss_hot_gsel_level_1_input_cm_offset_0.05 | met |
| output_cm_error | -50 to 50 mV | -23.4 mV | extracted, ss_cold | output_cm/ss_cold | met |
| output_cm_error_mismatch | every one of 20 samples within -50 to 50 mV | -24.4 mV | extracted, tt, 20 samples | output_cm/tt_sample_20 | met |
| zero_placement | 0.9 to 1.1 | 0.927 to 1.027 | extracted, ss_hot and ss_cold | zero/ss_hot, zero/ss_cold | met |
| zero_placement_18db | 0.9 to 1.1 | 0.940 to 1.028 | extracted, ss_hot and ss_cold | zero/ss_hot_gsel_level_1 | met |
| zero_placement_fast_hot_low | 0.9 to 1.1 | 0.838 | extracted, ff process, 85 C, 1.08 V | zero/ff_cold_temp_85_vdd_1.08 | out of reach, pending |
| zero_placement_schematic | 0.9 to 1.1 | 0.937 to 1.035 | schematic, ss_hot and ss_cold | zero_schematic/ss_hot | met |
| zero_placement_mismatch | sigma/mean at most 3 % | 2.35 % | extracted, tt, 20 samples | zero/tt_sample_1 to 20 | met |
| startup_tail_margin | at least 1.2 | 1.376 | schematic, ff_cold | latch/ff_cold | met |
| gain_fast_hot_low | 11.7 to 12.3 dB | 11.950 dB | extracted, ff process, 85 C, 1.08 V | ac/ff_cold_temp_85_vdd_1.08 | met |
| bandwidth_fast_hot_low | at least 25 MHz | 89.2 MHz | extracted, ff process, 85 C, 1.08 V | ac/ff_cold_temp_85_vdd_1.08 | met |
| phase_margin_fast_hot_low | at least 55 deg | 66.6 deg | extracted, ff process, 85 C, 1.08 V | loop/ff_cold_temp_85_vdd_1.08 | met |
| replica_headroom_margin | at least 20 mV | 46.7 mV | schematic, ss_cold | headroom/ss_cold | met |
| replica_headroom_fast_hot_low | at least 20 mV | 25.0 mV | schematic, ff process, 85 C, 1.08 V | headroom/ff_cold_temp_85_vdd_1.08 | met |
| replica_headroom_mismatch | every one of 20 samples at least 0 mV | 39.9 mV | schematic, ss_cold and ss_hot | headroom/ss_cold_sample_17 | met |
| replica_loop_phase_margin | at least 60 deg | 65.2 deg | schematic, ff_cold | rzloop/ff_cold | met |
| overload_recovery | at most 1000 ns | 208.5 ns | extracted, ss_hot | overload/ss_hot | met |
| own_lu_b | 0 violations | 0 | the four drawn cells (GDS) | rules/tt | met |
| own_metal_space | 0 violations | 0 | the four drawn cells (GDS) | rules/tt | met |
| model_gain, model_gain_18db | 11.7 to 12.3 dB, 17.76 to 18.36 dB | 12.085 dB, 17.956 dB | model, ff_cold and ss_hot | model/ff_cold, model/ss_hot | met |
| core_loop_gain (signoff/pirbb_core.toml) | at least 30 dB | 34.2 dB | extracted core, ss_hot | build/signoff/pirbb_core/spec/loop/ss_hot | met |
| ratio_12db, ratio_18db (signoff/pirbb_fbnet.toml) | 4.043 to 4.084, 8.087 to 8.167 | 4.0629, 8.1258 | extracted network, ss_hot | build/signoff/pirbb_fbnet/spec/fbnet_ratio/ss_hot | met |
| bias_current_error (signoff/pirbb_bias.toml) | at most 5 % | 0.76 % | extracted bias, ff_cold | build/signoff/pirbb_bias/spec/bias_currents/ff_cold | met |
| cmfb_cm_gain (signoff/pirbb_cmfb.toml) | -1.1 to -0.42 | -0.507 | extracted CMFB, ss_hot | build/signoff/pirbb_cmfb/spec/cmfb_gain/ss_hot | met |

The ratio rows of the feedback network sit about its design ratios, 4 (Rf + Rs)/(Rin + Rs) = 4.064 and 8.127, because the Rf units are 1.7 percent longer than Rin to centre the gain. The input_cm bench prints the p side's switch resistances beside the gain. At ss_cold, extracted, Sin is 165 Ohm with the input 50 mV low and 74 Ohm with it 50 mV high (input_cm/ss_cold_input_cm_offset_-0.05 and _0.05), S4 follows it (632 and 309 Ohm), and the 12 dB gain moves by 0.056 dB. The gain_change bench switches gsel up and down with 1 ns and 100 ns edges under a 2 MHz tone of 0.6 Vppd at 18 dB (0.3 Vppd at 12 dB). Its excursion at a step down is the difference of the two envelopes, and its glitch is the output beyond the larger of the two, 0 mV for a clean edge. The switch_overlap bench drives the same edges into the extracted feedback network alone and reads the time for which both switch gates are below a tenth of vdd. The loop benches also print the crossover and abs(T) at 6 MHz.

The crossings run outside CI (`make crossings`), and doc/design_notes.rst records the figures of their last run, made after the pair's changes: at fast process, 85 C and 1.08 V the 12 dB gain is 11.950 dB and the 18 dB gain 17.919 dB, and every bench there works, with the zero placement at 0.838 as listed under Open items. With fast MOS and wcs passives the zero placement is 1.103, which no row covers.

## Model

model/pirbb.sv is a real-number SystemVerilog model of the closed loop. The core is a gain with its poles and the compensation zero, the feedback network is Rin and Rf behind the 50 Ohm source with the summing node's capacitance, and the loop is closed inside the model at a fixed step of 5 ps. The output has a cubic term and clipping. Its gsel input selects the feedback network and the core's open-loop figures of the 12 dB setting (low) or the 18 dB setting (high), and a change of gsel takes effect at the next step. The model reads its parameters from pirbb_params.txt in its working folder and stops with an error when that file is missing, garbled or incomplete, names a parameter twice or not at all, or when gsel is unknown. It runs unchanged in Icarus and Verilator.

The model bench (benches/model/run_model.py, bench `model` of signoff/pirbb.toml) fits the parameters at each corner from block simulations on signoff's netlist, with the extracted leaves: the core's open-loop response into its real load and the feedback network at both settings, a DC sweep for the clipping levels and the third harmonic at 2 MHz. It writes them into its run folder, runs a step with 100 ps edges through 50 Ohm sources in both simulators at both settings, and compares the model's bandwidth with an .ac run of the transistors at the same corner and setting. It prints the 12 dB figures under their plain names (gain_db, bw_error_pct) and the 18 dB figures with 18 before the unit (gain18_db, bw_error18_pct). A row of the model bench must not set gsel_level, because the bench runs both settings itself.

| Corner | Model gain, 12 / 18 dB | Model bandwidth, 12 / 18 dB | Transistor bandwidth, 12 / 18 dB | Error, 12 / 18 dB |
|---|---|---|---|---|
| tt | 12.047 / 18.020 dB | 93.28 / 43.08 MHz | 93.02 / 45.44 MHz | 0.27 / 5.21 % |
| ss_cold | 12.058 / 18.027 dB | 100.05 / 46.41 MHz | 100.38 / 49.54 MHz | 0.34 / 6.31 % |
| ss_hot | 12.003 / 17.957 dB | 65.49 / 30.94 MHz | 66.54 / 32.47 MHz | 1.58 / 4.72 % |
| ff_cold | 12.085 / 18.072 dB | 139.45 / 65.78 MHz | 136.07 / 69.64 MHz | 2.49 / 5.54 % |

These are the model's figures from the model folders of the same run (model). Icarus and Verilator gave the same gain and bandwidth at every corner. The model's 18 dB bandwidth runs 4.7 to 6.3 percent under the transistors' since the feedback units grew, against 3.3 to 4.2 percent before, and the row allows 10 percent. The fault wrong_12db_tap_model plants the 12 dB switch on the wrong tap, and the model fitted to that copy leaves the row model_gain.

`make multitone` runs the model at tt and 12 dB under 16 tones from 1 to 25 MHz at 0.6 Vppd out, 200 us long in Verilator, and writes model/multitone_record.txt. Its last run gave -89.4 dBc for the strongest in-band third-order product and -85.7 dBc for the worst product (29.8 MHz, above the band), on the model fitted in the last sign-off run at tt. A two-tone check at 9 and 11 MHz against the transistors (`make twotone`, transistors on the schematic, model fitted to the extracted core, outside CI) puts the model 3.2 dB below the transistors at 13 MHz and 5.2 dB below at 7 MHz, while its products above 25 MHz are 6 to 8 dB high. doc/design_notes.rst records that miss.

pirbb has no logic, so it has no reset test and does not go through the OpenROAD flow.

## Open items

signoff/pending holds two items.

- zero_placement_fast_hot_low reads 0.838 on the extracted leaves at fast process, 85 C and 1.08 V (0.846 before the tail mirror grew), against a window of 0.9 to 1.1. Over that crossing and ss_cold, Rz gm6/(1 + CL/Cc) spans a factor of 1.22, and the window allows that span only if it is centred exactly. Three recorded attempts (M8 of 26 and 27 fingers, M10 of 12) each moved the ratio at the crossing inside the window only by pushing ss_cold out of it, so the row stands as out of reach with its best figure, and the main loop keeps 66.6 deg of phase margin at that crossing.
- pirbb_iq_layout: the pair is not drawn as one cell. Every pair bench simulates the extracted leaves of both channels, wired by cells/pirbb_iq.spice, so no simulation sees coupling between the two channels' wiring. The drawn pair (both channels mirrored about one axis, the joined references routed between them, its own analog configuration) and a crosstalk row on its extracted top are the next step, because only drawn coupling can reach a crosstalk limit (review Q3).

The known misses that no row covers (the zero placement with fast MOS and wcs passives, and the model's intermodulation above the band) are in doc/design_notes.rst.

## Repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block |
| layout | the Magic scripts of the four drawn cells (the core in one script a leaf), their shared procedures, the EXTBlock fix of the GDS, the own rule script and the layout picture script |
| benches | ngspice testbenches, their measurement blocks, loopgain.py, which reads the Tian probe, and intermod.py, which measures intermodulation |
| benches/block | block testbenches of the bias and CMFB cells, run by hand |
| benches/model | the model bench, its block decks and fits, and the multitone script |
| sizing | device-table generator and the gm/ID sizing script |
| signoff | sign-off configurations, the copy of the locked limits, and the pending list |
| crossings | the configuration of the passives-against-transistors crossing |
| records | the configuration of the two-tone run at tt |
| tests | pytest tests, known cases in tests/cases and planted faults in tests/faults |
| datasheet | the datasheet generator, its HD3 amplitude sweep and its plot script |
| model | the real-number model, its step and multitone testbenches, and the multitone record |
| doc | datasheet, design review table, design notes, the layout pictures and the datasheet's plots |
