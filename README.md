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

The design is a first cut at transistor level. Every block is transistors and the whole amplifier is simulated in ngspice at every locked corner. The core is not drawn yet, so every figure below comes from the schematic, with the kit's cparasitic wire loads.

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
| pirbb_core | cells/pirbb_core.spice | stage1, stage2 and rzbias, the block to be drawn |
| pirbb | cells/pirbb.spice | top level |

The replica loop holds vb at the o1 level, so the stack current is I6 times 8/60 and the zero tracks the output pole without an absolute current. doc/design_notes.rst describes it and its attempts.

Every size comes from `make sizing`: sizing/size_pirbb.py picks fingers from gm/ID or current-density targets and resistor lengths from resistance targets, on device tables that sizing/tables.py simulates from the kit's models, and its tests check that the cells carry those sizes. The reason for every size stands beside the device.

## Getting started

You need ngspice, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with pip, and `signoff`, the project's sign-off command. Both commands below install the Python packages of requirements.txt when they are missing and build the device tables.

| Command | What it does |
|---|---|
| `make typ` | runs the whole amplifier on the schematic at the typical corner, one bench after another |
| `make test` | runs the tests (pytest) and then `signoff run signoff/pirbb.toml` |

Other targets: `make sizing` prints the device sizes and the budget tables, `make corners` runs the sign-off alone, `make crossings` runs the benches at fast process, 85 C and 1.08 V and with the passives at the corner opposite the transistors, and `make pending` lists what is open. `make layout`, `make model` and `make datasheet` stop with an error, because those parts are not built yet.

## Sign-off

`signoff` judges the project. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list (signoff/pending), which CI prints. The configuration signoff/pirbb.toml includes signoff/pirbb.limits.toml, an unchanged copy of the locked limits, lists the leaf cells, runs every bench at the four corners (tt at 1.2 V and 27 C, ss_cold at 1.08 V and -40 C, ss_hot at 1.08 V and 85 C, ff_cold at 1.32 V and -40 C) and plants the faults short_feedback and cmfb_sign. The last run gave SIGNOFF OPEN, with only the model's row open.

## Results

All figures come from one run of `signoff run signoff/pirbb.toml`, the sign-off half of `make test`, on the schematic, and each is the worst over the four corners unless a corner is named. The binding rows of gain, bandwidth and phase margin are specified on the extracted core, which does not exist yet.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| gain | 11.7 to 12.3 dB | 11.799 dB | schematic, ss_hot | met on the schematic |
| bandwidth | at least 25 MHz | 56.7 MHz | schematic, ss_hot | met on the schematic |
| phase_margin | at least 55 deg | 70.2 deg | schematic, ff_cold | met on the schematic |
| hd3 | at most -45 dBc | -74.3 dBc | schematic, ss_hot | met |
| noise | at most 14 nV/rtHz | 11.30 nV/rtHz | schematic, ss_hot | met |
| offset | sigma at most 3 mV | 0.82 mV | schematic, tt, 50 samples | met |
| power | at most 3.2 mW | 1.500 mW | schematic, tt | met |
| function_typical | 11.7 to 12.3 dB | 11.857 dB | schematic, tt | met |
| function | 11.7 to 12.3 dB | 11.794 dB | schematic, ss_hot | met |
| cmfb_phase_margin | at least 45 deg | 68.0 deg | schematic, ff_cold | met |
| startup | at most 10 us | 2.59 us | schematic, tt | met |
| replica_headroom | at least 0 mV | 22.5 mV | schematic, ss_cold | met |
| model_bandwidth | at most 10 % | none | model not built | pending |
| bandwidth_stretch | at least 40 MHz | 56.7 MHz | schematic, ss_hot | met (stretch) |
| hd3_stretch | at most -55 dBc | -74.3 dBc | schematic, ss_hot | met (stretch) |

The project adds rows of its own from the reviews of the plan and of the replica:

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| startup_tail_margin | at least 1.2 | 1.385 | schematic, ff_cold | met |
| gain_fast_hot_low | 11.7 to 12.3 dB | 11.779 dB | schematic, ff process, 85 C, 1.08 V | met |
| bandwidth_fast_hot_low | at least 25 MHz | 78.4 MHz | schematic, ff process, 85 C, 1.08 V | met |
| phase_margin_fast_hot_low | at least 55 deg | 74.7 deg | schematic, ff process, 85 C, 1.08 V | met |
| replica_headroom_margin | at least 20 mV | 22.5 mV | schematic, ss_cold | met |
| replica_headroom_fast_hot_low | at least 20 mV | 31.0 mV | schematic, ff process, 85 C, 1.08 V | met |
| replica_headroom_mismatch | at least 0 mV, 20 samples | 16.9 mV | schematic, ss_cold, sample 18 | met |
| replica_loop_phase_margin | at least 60 deg | 83.3 deg | schematic, ff_cold | met |
| zero_placement | 0.9 to 1.1 | 1.074 | schematic, ss_cold (0.979 at ss_hot) | met |
| zero_placement_mismatch | sigma/mean at most 3 % | 2.31 % | schematic, tt, 20 samples | met |

The loop benches also print the crossover and abs(T) at 6 MHz. The differential crossover runs from 44 MHz (ss_hot) to 81 MHz (ff_cold), the common-mode crossover from 12.6 MHz to 20.6 MHz, and abs(T) at 6 MHz is 7.2 at ss_hot. `make crossings` finds the zero placement outside 0.9 to 1.1 at two crossings that no row covers (0.878 at fast process, 85 C and 1.08 V, 1.153 with fast MOS and wcs passives), which the design notes explain.

## Open items

signoff/pending holds every row that is not met and every part that is not built: the model and its row, the drawn and extracted core, the datasheet, the layout fault lost_tie and the model half of the short_feedback fault. The zero placement misses its window at two crossings outside the locked corners, as the results above and the design notes say.

## Repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block |
| benches | ngspice testbenches, their measurement blocks, and loopgain.py, which reads the Tian probe |
| benches/block | block testbenches of the bias and CMFB cells, run by hand |
| sizing | device-table generator and the gm/ID sizing script |
| signoff | sign-off configuration, the copy of the locked limits, and the pending list |
| tests | pytest tests, known cases in tests/cases and planted faults in tests/faults |
| doc | design review table and design notes |
