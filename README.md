# pirbb

pirbb is the I-channel baseband amplifier of a direct-conversion receiver on IHP SG13G2. It is a fully differential inverting amplifier with a gain of 4 (12.04 dB) and at least 25 MHz of bandwidth, and it drives the channel ADC. Its core is a two-stage Miller OTA. The nulling resistor of each Miller branch is a triode PMOS (M8) whose gate is set by a replica of the output device and of M8 itself, so that Rz tracks (1 + CL/Cc)/gm6 and the left-half-plane zero stays on the output pole. Every device is a kit device: sg13_lv MOS, rppd resistors and cap_cmim capacitors.

```
            Rf = 4 rppd units                       vdd   iref  vcm
        +-----/\/\/\------+                          |     |     |
 inp --Rin--+  +--------+ |                     +----------+     |
            +--|- core  +-+--- outp --+-- 1 pF  |   bias   |     |
            +--|+  OTA  +-+--- outn --+-- 1 pF  +----------+     |
 inn --Rin--+  +---+----+ |            |          | ib_* currents  |
        +-----/\/\/\------+     +------+-----+    |                |
                   ^ vcmfb      |    cmfb    |<---+<---------------+
                   +------------+ (R sense)  |
                                +------------+
```

Every block is transistors, and the whole amplifier is simulated in ngspice at every locked corner. The OTA core (pirbb_core) is drawn, and every bench that instantiates it simulates its extracted netlist. The bias, the CMFB and the feedback network stay schematics with the kit's cparasitic wire loads.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, vss is ground |
| inp, inn | input | differential input, DC-coupled at vcm, driven from 50 Ohm |
| outp, outn | output | differential output at vcm, 1 pF each; outp - outn = -4 (inp - inn) |
| iref | input | 10 uA pushed into the pin by the bench, sunk by the IP |
| vcm | input | 0.65 V common-mode reference, gate load only |

## Blocks

| Cell | File | Contents |
|---|---|---|
| pirbb_bias | cells/pirbb_bias.spice | cascoded NMOS reference for iref, four cascoded PMOS mirrors of 10 uA |
| pirbb_stage1 | cells/pirbb_stage1.spice | NMOS input pair, 250 uA tail, PMOS loads split 3/4 fixed and 1/4 on vcmfb |
| pirbb_stage2 | cells/pirbb_stage2.spice | PMOS common-source M6, NMOS sinks M7, Cc in series with the triode M8 (well fed from vgz), output-stage replica M6r over M7r, output common-mode sense |
| pirbb_rzbias | cells/pirbb_rzbias.spice | replica stack M11 (copy of M6), M10 (copy of M8, well fed from vgz), sink M9, and the error amplifier that holds the replica at the output level, sets vgz |
| pirbb_cmfb | cells/pirbb_cmfb.spice | rppd sense with bypass caps, degenerated NMOS error pair, vcmfb diode |
| pirbb_fbnet | cells/pirbb_fbnet.spice | per side Rin of one 1 kOhm rppd unit with the always-on PMOS Sin, a string of eight units tapped after four, the PMOS switches S4 and S8 to the summing node, and the gsel buffer with its skewed drivers, drawn by layout/pirbb_fbnet.tcl |
| pirbb_core | cells/pirbb_core.spice | stage1, stage2 and rzbias, drawn by layout/pirbb_core.tcl |
| pirbb | cells/pirbb.spice | top level |

The replica loop holds vb at the o1 level, so the stack current is I6 times 8/60 and the zero tracks the output pole without an absolute current. The n-wells of M8 and M10 are fed from vgz, so both see the same forward bias, and the replica stack keeps every device saturated at 1.08 V, slow and cold. doc/design_notes.rst describes the replica, its attempts and the failures met while drawing the core.

Every size comes from `make sizing`: sizing/size_pirbb.py picks fingers from gm/ID or current-density targets and resistor lengths from resistance targets, on device tables that sizing/tables.py simulates from the kit's models, and its tests check that the cells carry those sizes. The reason for every size stands beside the device.

## Layout

![drawn core](doc/pirbb_core_layout.png)

The core is 212 um by 74.5 um: stage 1 on the left, stage 2 in the middle with the two Miller capacitors side by side, and the replica with its two loop capacitors on the right. The input pair and the stage-1 loads are interdigitated rows with dummies, M6p and M6n share two palindromic rows, M6r sits in the row above them in their well and M11 level with the upper row in the replica cell, all in the same orientation, M8p, M8n and M10 sit in one row, each in its own n-well, the sinks M7r are split over the four ends of the M7 rows, and every port is labelled on metal at the cell's edge. doc/pirbb_core_layout.png is written by layout/plot_layout.py (`make picture`).

![drawn feedback network](doc/pirbb_fbnet_layout.png)

The feedback network is 67.2 um by 36.8 um. Its 18 resistor units lie in one row with a dummy at each end. The p and n units alternate, and Rin takes the middle pair with the first four Rf units of each side around it and the last four outside them, which keeps both sides and both settings on Rin's centroid under a gradient. Above the row, each side's Sin, S4 and S8 sit in one n-well on that side's summing node, cut from the same 4 um finger (32, 8 and 4 fingers), with Sin on the outside and S4 and S8 next to the axis. The gsel buffer and the drivers sit above the switches, the PMOS in an n-well on vdd and the NMOS next to a substrate tie. The inputs, sump and gsel have their ports on the left edge, and sumn and the outputs on the right. doc/pirbb_fbnet_layout.png is written by the same script.

## Getting started

You need ngspice, Magic, Icarus Verilog, Verilator 5, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with pip, a Python with the klayout module in $PYTHON_EXE (default /opt/eda/bin/python3), and `signoff`, the project's sign-off command, which the project needs and does not provide. The commands below install the Python packages of requirements.txt when they are missing and build the device tables.

| Command | What it does |
|---|---|
| `make typ` | runs the whole amplifier on the schematic at the typical corner, one bench after another |
| `make test` | builds the GDS files, runs the tests (pytest), then `signoff run` on signoff/pirbb_core.toml, signoff/pirbb_fbnet.toml and signoff/pirbb.toml |
| `make layout` | builds the GDS files of the core and the feedback network into build/layout, runs signoff's drc, lvs and pex on each, and the project's own rule script on both |
| `make model` | fits the model to the blocks at tt and runs it in Icarus and Verilator, through the model bench |
| `make datasheet` | writes doc/datasheet.rst and its plots from the last runs of both configurations |

Other targets: `make gds` builds the GDS files alone, `make rules` runs the own rule script, `make picture` redraws the layout pictures, `make sizing` prints the device sizes and the budget tables, `make corners` runs the three sign-off configurations, `make crossings` runs the benches at fast process, 85 C and 1.08 V and with the passives at the corner opposite the transistors, and `make pending` lists what is open. `make multitone` runs the model under 16 tones and writes model/multitone_record.txt, and `make twotone` compares the model's two-tone intermodulation with the transistors at tt, outside CI. Both run `make model` first, unless you name a parameter file with PARAMS=FILE.

## Sign-off

`signoff` judges the project. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list (signoff/pending), which CI prints.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/pirbb.toml | models | every row of the locked limits (an unchanged copy, signoff/pirbb.limits.toml) and of the project, at tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -40 C), with pirbb_core extracted from its layout, the model's agreement with the transistors, and the planted faults short_feedback, short_feedback_model, cmfb_sign, cmfb_sign_cmloop and lost_tie |
| signoff/pirbb_core.toml | analog | DRC (the kit's KLayout deck), LVS (Magic and netgen) and extraction of the drawn core, and the loop gain of the extracted core into its real load at tt, ss_hot and ff_cold |
| signoff/pirbb_fbnet.toml | analog | DRC, LVS and extraction of the drawn feedback network, and the ratio of the feedback leg to the input leg, each through its switches, at both settings of the extracted network at tt, ss_hot and ff_cold (benches/fbnet_ratio.sp) |

The last runs of signoff/pirbb.toml and signoff/pirbb_core.toml gave SIGNOFF PASS, and so did the last run of signoff/pirbb_fbnet.toml. signoff's own table (build/signoff/pirbb/spec/table.md) marks every row of signoff/pirbb.toml "on the schematic", because the bias, the CMFB and the feedback network stay schematics. The run folders show that every bench that instantiates pirbb_core (ac, loop, cmloop, step, hd3, noise, offset, power, startup, overload) simulates Magic's extraction of it, and so do the model bench's block simulations.

## Results

Every figure below comes from the last `signoff run signoff/pirbb.toml` (the run that `make test` makes), and is the worst over the four corners unless a corner is named. The run column names the run folder under build/signoff/pirbb/spec that holds the worst figure. "Extracted core" means the bench simulates the extracted pirbb_core with the other blocks on their schematics. "Schematic" means the bench wires the core's leaf cells itself, from their schematics, so that it can probe their devices by name. "Model" means the real-number model, fitted at that corner to block simulations on the extracted core. doc/datasheet.rst gives the least, typical and greatest figure of every row as well.

| Row | Limit | Worst figure | Netlist, corner | Run | Status |
|---|---|---|---|---|---|
| gain | 11.7 to 12.3 dB | 11.799 dB | extracted core, ss_hot | ac/ss_hot | met |
| bandwidth | at least 25 MHz | 58.8 MHz | extracted core, ss_hot | ac/ss_hot | met |
| phase_margin | at least 55 deg | 67.8 deg | extracted core, ff_cold | loop/ff_cold | met |
| hd3 | at most -45 dBc | -74.0 dBc | extracted core, ss_hot | hd3/ss_hot | met |
| noise | at most 14 nV/rtHz | 11.30 nV/rtHz | extracted core, ss_hot | noise/ss_hot | met |
| offset | sigma at most 3 mV | 0.81 mV | extracted core, tt, 50 samples | offset/tt_sample_1 to 50 | met |
| power | at most 3.2 mW | 1.500 mW | extracted core, tt | power/tt | met |
| function_typical | 11.7 to 12.3 dB | 11.857 dB | extracted core, tt | step/tt | met |
| function | 11.7 to 12.3 dB | 11.794 dB | extracted core, ss_hot | step/ss_hot | met |
| cmfb_phase_margin | at least 45 deg | 65.3 deg | extracted core, ff_cold | cmloop/ff_cold | met |
| startup | at most 10 us | 2.60 us | extracted core, tt | startup/tt | met |
| replica_headroom | at least 0 mV | 40.5 mV | schematic, ss_cold | headroom/ss_cold | met |
| model_bandwidth | at most 10 % | 4.18 % | model, ff_cold | model/ff_cold | met |
| bandwidth_stretch | at least 40 MHz | 58.8 MHz | extracted core, ss_hot | ac/ss_hot | met (stretch) |
| hd3_stretch | at most -55 dBc | -74.0 dBc | extracted core, ss_hot | hd3/ss_hot | met (stretch) |

The offset row takes mismatch on the extracted core, whose fingers are separate devices that draw their own mismatch.

The project adds rows of its own from the reviews of the plan and of the replica:

| Row | Limit | Worst figure | Netlist, corner | Run | Status |
|---|---|---|---|---|---|
| startup_tail_margin | at least 1.2 | 1.385 | schematic, ff_cold | latch/ff_cold | met |
| gain_fast_hot_low | 11.7 to 12.3 dB | 11.779 dB | extracted core, ff process, 85 C, 1.08 V | ac/ff_cold_temp_85_vdd_1.08 | met |
| bandwidth_fast_hot_low | at least 25 MHz | 81.4 MHz | extracted core, ff process, 85 C, 1.08 V | ac/ff_cold_temp_85_vdd_1.08 | met |
| phase_margin_fast_hot_low | at least 55 deg | 72.7 deg | extracted core, ff process, 85 C, 1.08 V | loop/ff_cold_temp_85_vdd_1.08 | met |
| replica_headroom_margin | at least 20 mV | 40.5 mV | schematic, ss_cold | headroom/ss_cold | met |
| replica_headroom_fast_hot_low | at least 20 mV | 29.6 mV | schematic, ff process, 85 C, 1.08 V | headroom/ff_cold_temp_85_vdd_1.08 | met |
| replica_headroom_mismatch | every one of 20 samples at least 0 mV | 35.4 mV | schematic, ss_cold and ss_hot | headroom/ss_cold_sample_18 | met |
| replica_loop_phase_margin | at least 60 deg | 84.0 deg | schematic, ff_cold | rzloop/ff_cold | met |
| zero_placement | 0.9 to 1.1 | 0.963 to 1.053 | schematic, ss_hot and ss_cold | zero/ss_hot, zero/ss_cold | met |
| zero_placement_mismatch | sigma/mean at most 3 % | 2.60 % | schematic, tt, 20 samples | zero/tt_sample_1 to 20 | met |
| overload_recovery | at most 1000 ns | 200 ns | extracted core, ss_cold | overload/ss_cold | met |
| own_lu_b | 0 violations | 0 | drawn core (GDS) | rules/tt | met |
| own_metal_space | 0 violations | 0 | drawn core (GDS) | rules/tt | met |
| model_gain | 11.7 to 12.3 dB | 11.824 dB | model, ss_hot | model/ss_hot | met |
| core_loop_gain (signoff/pirbb_core.toml) | at least 30 dB | 32.3 dB | extracted core, ss_hot | build/signoff/pirbb_core/spec/loop/ss_hot | met |

The replica headroom (least VDS - vdss over every device of the replica stack and its loop) and the zero placement, Rz gm6/(1 + CL/Cc), at every corner, from the headroom and zero folders of the same run (schematic):

| Corner | Replica headroom | Zero placement |
|---|---|---|
| tt | 140.6 mV | 0.979 |
| ss_cold | 40.5 mV | 1.053 |
| ss_hot | 124.3 mV | 0.963 |
| ff_cold | 164.4 mV | 1.019 |
| ff process, 85 C, 1.08 V | 29.6 mV | not a row, see below |

The zero bench runs the core's leaves on their schematics, so the zero placement above does not see the drawn core's wiring (132 fF on each output). A one-off run with the extracted wiring added as lumped capacitors gave 0.916 (ss_hot) to 1.001 (ss_cold), still inside the window. doc/design_notes.rst records it.

The crossings run outside CI (`make crossings`) and doc/design_notes.rst records their figures. The zero placement misses its window there, at fast process, 85 C and 1.08 V and with fast MOS and wcs passives, because the temperature drift of Rz gm6 and the capacitor corner push the same way. No row covers those cases, and the main loop keeps its phase margin there.

The loop benches also print the crossover and abs(T) at 6 MHz. The differential crossover runs from 43 MHz (ss_hot) to 80 MHz (ff_cold), on the extracted core.

## Model

model/pirbb.sv is a real-number SystemVerilog model of the closed loop. The core is a gain with its poles and the compensation zero, the feedback network is Rin and Rf behind the 50 Ohm source with the summing node's capacitance, and the loop is closed inside the model at a fixed step of 5 ps. The output has a cubic term and clipping. Its gsel input selects the feedback network and the core's open-loop figures of the 12 dB setting (low) or the 18 dB setting (high), and a change of gsel takes effect at the next step. The model reads its parameters from pirbb_params.txt in its working folder and stops with an error when that file is missing, garbled or incomplete, names a parameter twice or not at all, or when gsel is unknown. It runs unchanged in Icarus and Verilator.

The model bench (benches/model/run_model.py, bench `model` of signoff/pirbb.toml) fits the parameters at each corner from block simulations on signoff's netlist, with the extracted core: the core's open-loop response into its real load and the feedback network at both settings, a DC sweep for the clipping levels and the third harmonic at 2 MHz. It writes them into its run folder, runs a step with 100 ps edges through 50 Ohm sources in both simulators at both settings, and compares the model's bandwidth with an .ac run of the transistors at the same corner and setting. It prints the 12 dB figures under their plain names (gain_db, bw_error_pct) and the 18 dB figures with 18 before the unit (gain18_db, bw_error18_pct). A row of the model bench must not set gsel_level, because the bench runs both settings itself.

| Corner | Model gain | Model bandwidth | Transistor bandwidth | Error |
|---|---|---|---|---|
| tt | 11.880 dB | 84.80 MHz | 83.47 MHz | 1.59 % |
| ss_cold | 11.893 dB | 90.68 MHz | 89.25 MHz | 1.60 % |
| ss_hot | 11.824 dB | 58.85 MHz | 58.75 MHz | 0.17 % |
| ff_cold | 11.926 dB | 134.12 MHz | 128.74 MHz | 4.18 % |

These are the model's figures from the model folders of the same run. Icarus and Verilator gave the same gain and bandwidth at every corner. The fault short_feedback_model plants the short feedback resistor of short_feedback, and the model fitted to that copy leaves the row model_gain.

`make multitone` runs the model at tt and 12 dB under 16 tones from 1 to 25 MHz at 0.6 Vppd out, 200 us long in Verilator, and writes model/multitone_record.txt. Its last run gave -86.1 dBc for the strongest in-band third-order product and -82.7 dBc for the worst product (29.8 MHz, above the band), on the model. A two-tone check against the transistors (`make twotone`, schematic, outside CI) agrees within 0.9 dB in band, while the model's products above 25 MHz are 7 to 9 dB high. doc/design_notes.rst records that miss.

pirbb has no logic, so it has no reset test and does not go through the OpenROAD flow.

## Open items

signoff/pending is empty: every row is met, and every part of the specification is built. The known misses that no row covers (the zero placement at two crossings, and the model's intermodulation above the band) are listed above and in doc/design_notes.rst.

## Repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block |
| layout | the Magic scripts of the core and the feedback network, their shared procedures, the EXTBlock fix of the GDS, the own rule script and the layout picture script |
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
