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
| pirbb_fbnet | cells/pirbb_fbnet.spice | Rin of one 1 kOhm rppd unit and Rf of four units per side |
| pirbb_core | cells/pirbb_core.spice | stage1, stage2 and rzbias, drawn by layout/pirbb_core.tcl |
| pirbb | cells/pirbb.spice | top level |

The replica loop holds vb at the o1 level, so the stack current is I6 times 8/60 and the zero tracks the output pole without an absolute current. The n-wells of M8 and M10 are fed from vgz, so both see the same forward bias, and the replica stack keeps every device saturated at 1.08 V, slow and cold. doc/design_notes.rst describes the replica, its attempts and the failures met while drawing the core.

Every size comes from `make sizing`: sizing/size_pirbb.py picks fingers from gm/ID or current-density targets and resistor lengths from resistance targets, on device tables that sizing/tables.py simulates from the kit's models, and its tests check that the cells carry those sizes. The reason for every size stands beside the device.

## Layout

![drawn core](doc/pirbb_core_layout.png)

The core is 212 um by 74.5 um: stage 1 on the left, stage 2 in the middle with the two Miller capacitors side by side, and the replica with its two loop capacitors on the right. The input pair and the stage-1 loads are interdigitated rows with dummies, M6p and M6n share two palindromic rows, M6r sits in the row above them in their well and M11 level with the upper row in the replica cell, all in the same orientation, M8p, M8n and M10 sit in one row, each in its own n-well, the sinks M7r are split over the four ends of the M7 rows, and every port is labelled on metal at the cell's edge. doc/pirbb_core_layout.png is written by layout/plot_layout.py (`make picture`).

## Getting started

You need ngspice, Magic, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with pip, a Python with the klayout module in $PYTHON_EXE (default /opt/eda/bin/python3), `signoff`, the project's sign-off command, which the project needs and does not provide, and Verilator 5 for the model's multitone run and its test. The commands below install the Python packages of requirements.txt when they are missing and build the device tables.

| Command | What it does |
|---|---|
| `make typ` | runs the whole amplifier on the schematic at the typical corner, one bench after another |
| `make test` | builds the core's GDS, runs the tests (pytest), then `signoff run signoff/pirbb_core.toml` and `signoff run signoff/pirbb.toml` |
| `make layout` | builds the core's GDS into build/layout, runs signoff's drc, lvs and pex on it, and the project's own rule script |

Other targets: `make gds` builds the GDS alone, `make rules` runs the own rule script, `make picture` redraws the layout picture, `make sizing` prints the device sizes and the budget tables, `make corners` runs both sign-off configurations, `make crossings` runs the benches at fast process, 85 C and 1.08 V and with the passives at the corner opposite the transistors, and `make pending` lists what is open. `make multitone` runs the model under 16 tones and writes model/multitone_record.txt, and `make twotone` compares the model's two-tone intermodulation with the transistors at tt, outside CI. Both run `make model` first, unless you name a parameter file with PARAMS=FILE. `make datasheet` writes doc/datasheet.rst and its plots in doc/plots from the last runs of both configurations.

## Sign-off

`signoff` judges the project. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list (signoff/pending), which CI prints.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/pirbb.toml | models | every row of the locked limits (an unchanged copy, signoff/pirbb.limits.toml) and of the project, at tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -40 C), with pirbb_core extracted from its layout, and the planted faults short_feedback, cmfb_sign, cmfb_sign_cmloop and lost_tie |
| signoff/pirbb_core.toml | analog | DRC (the kit's KLayout deck), LVS (Magic and netgen) and extraction of the drawn core, and the loop gain of the extracted core into its real load at tt, ss_hot and ff_cold |

The last runs gave SIGNOFF OPEN for signoff/pirbb.toml, with only the model's row open, and SIGNOFF PASS for signoff/pirbb_core.toml. signoff's own table (build/signoff/pirbb/spec/table.md) marks every row of signoff/pirbb.toml "on the schematic", because the bias, the CMFB and the feedback network stay schematics. The run folders show that every bench that instantiates pirbb_core (ac, loop, cmloop, step, hd3, noise, offset, power, startup, overload) simulates Magic's extraction of it.

## Results

Every figure comes from one run of `signoff run signoff/pirbb.toml` (the run that `make test` makes) and is the worst over the four corners unless a corner is named. "Extracted core" means the bench simulates the extracted pirbb_core with the other blocks on their schematics. "Schematic" means the bench wires the core's leaf cells itself, from their schematics, so that it can probe their devices by name.

| Row | Limit | Worst figure | Netlist, corner | Status |
|---|---|---|---|---|
| gain | 11.7 to 12.3 dB | 11.799 dB | extracted core, ss_hot | met |
| bandwidth | at least 25 MHz | 58.8 MHz | extracted core, ss_hot | met |
| phase_margin | at least 55 deg | 67.8 deg | extracted core, ff_cold | met |
| hd3 | at most -45 dBc | -74.0 dBc | extracted core, ss_hot | met |
| noise | at most 14 nV/rtHz | 11.30 nV/rtHz | extracted core, ss_hot | met |
| offset | sigma at most 3 mV | 0.81 mV | extracted core, tt, 50 samples | met |
| power | at most 3.2 mW | 1.500 mW | extracted core, tt | met |
| function_typical | 11.7 to 12.3 dB | 11.857 dB | extracted core, tt | met |
| function | 11.7 to 12.3 dB | 11.794 dB | extracted core, ss_hot | met |
| cmfb_phase_margin | at least 45 deg | 65.3 deg | extracted core, ff_cold | met |
| startup | at most 10 us | 2.60 us | extracted core, tt | met |
| replica_headroom | at least 0 mV | 40.5 mV | schematic, ss_cold | met |
| model_bandwidth | at most 10 % | none | model not built | pending |
| bandwidth_stretch | at least 40 MHz | 58.8 MHz | extracted core, ss_hot | met (stretch) |
| hd3_stretch | at most -55 dBc | -74.0 dBc | extracted core, ss_hot | met (stretch) |

The offset row takes mismatch on the extracted core, whose fingers are separate devices that draw their own mismatch.

The project adds rows of its own from the reviews of the plan and of the replica:

| Row | Limit | Worst figure | Netlist, corner | Status |
|---|---|---|---|---|
| startup_tail_margin | at least 1.2 | 1.385 | schematic, ff_cold | met |
| gain_fast_hot_low | 11.7 to 12.3 dB | 11.779 dB | extracted core, ff process, 85 C, 1.08 V | met |
| bandwidth_fast_hot_low | at least 25 MHz | 81.4 MHz | extracted core, ff process, 85 C, 1.08 V | met |
| phase_margin_fast_hot_low | at least 55 deg | 72.7 deg | extracted core, ff process, 85 C, 1.08 V | met |
| replica_headroom_margin | at least 20 mV | 40.5 mV | schematic, ss_cold | met |
| replica_headroom_fast_hot_low | at least 20 mV | 29.6 mV | schematic, ff process, 85 C, 1.08 V | met |
| replica_headroom_mismatch | every one of 20 samples at least 0 mV | 35.4 mV | schematic, ss_cold and ss_hot | met |
| replica_loop_phase_margin | at least 60 deg | 84.0 deg | schematic, ff_cold | met |
| zero_placement | 0.9 to 1.1 | 0.963 to 1.053 | schematic, ss_hot and ss_cold | met |
| zero_placement_mismatch | sigma/mean at most 3 % | 2.60 % | schematic, tt, 20 samples | met |
| overload_recovery | at most 1000 ns | 200 ns | extracted core, ss_cold | met |
| own_lu_b | 0 violations | 0 | drawn core (GDS) | met |
| own_metal_space | 0 violations | 0 | drawn core (GDS) | met |
| core_loop_gain (signoff/pirbb_core.toml) | at least 30 dB | 32.3 dB | extracted core, ss_hot | met |

The replica headroom (least VDS - vdss over every device of the replica stack and its loop) and the zero placement, Rz gm6/(1 + CL/Cc), at every corner:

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

## Open items

signoff/pending holds every row that is not met and every part that is not built: the model and its row, the model half of the short_feedback fault, and the datasheet. `make datasheet` stops with an error until the model bench has run and model/multitone_record.txt exists, because the datasheet needs the model's rows.

## Repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block |
| layout | the Magic script of the core, the EXTBlock fix of its GDS, the own rule script and the layout picture script |
| benches | ngspice testbenches, their measurement blocks, loopgain.py, which reads the Tian probe, and intermod.py, which measures intermodulation |
| benches/block | block testbenches of the bias and CMFB cells, run by hand |
| benches/model | the script that runs the model's multitone testbench |
| sizing | device-table generator and the gm/ID sizing script |
| signoff | sign-off configurations, the copy of the locked limits, and the pending list |
| crossings | the configuration of the passives-against-transistors crossing |
| records | the configuration of the two-tone run at tt |
| tests | pytest tests, known cases in tests/cases and planted faults in tests/faults |
| datasheet | the datasheet generator, its HD3 amplitude sweep and its plot script |
| doc | design review table, design notes, the layout picture and the datasheet's plots |
