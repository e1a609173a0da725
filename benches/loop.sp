* pirbb differential loop

.include ../cells/pirbb.spice
.param probe_phase=180 probe_volts=1 probe_amps=0
.include loop_rig.inc

.control
* voltage run, antisymmetric
ac dec 40 10k 10g
let left = (v(corep) - v(coren)) / 2
let right = (v(outp) - v(outn)) / 2
let into_right = (i(vproben) - i(vprobep)) / 2
wrdata probe_voltage.txt left right into_right

* current run, antisymmetric
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec 40 10k 10g
let left = (v(corep) - v(coren)) / 2
let right = (v(outp) - v(outn)) / 2
let into_right = (i(vproben) - i(vprobep)) / 2
wrdata probe_current.txt left right into_right
.endc
