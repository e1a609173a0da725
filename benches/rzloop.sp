* pirbb replica loop

* The leaves are wired here, so that a probe can break the replica loop at vb,
* between the replica stack and the output-stage replica. Every path of the
* loop, the one through the amplifier's pole and zero included, passes vb.
* The core's leaves therefore stay schematic here, also once the core is drawn.
.include ../cells/pirbb_bias.spice
.include ../cells/pirbb_stage1.spice
.include ../cells/pirbb_stage2.spice
.include ../cells/pirbb_rzbias.spice
.include ../cells/pirbb_cmfb.spice
.include ../cells/pirbb_fbnet.spice
.param probe_volts=1 probe_amps=0

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}
.include gsel.inc

* quiet source, 50 Ohm per side
vsp sp 0 {vcm_ref}
vsn sn 0 {vcm_ref}
rsp sp inp {rsrc}
rsn sn inn {rsrc}

* sump drives the side whose output is outn
xbias vdd 0 iref ib_tail ib_out ib_rep ib_cm pirbb_bias
xs1 vdd 0 sumn sump o1p o1n vcmfb ib_tail nbias pirbb_stage1
xs2 vdd 0 o1p o1n outp outn vgz ib_out vbr ro sc pirbb_stage2
xrz vdd 0 vgz ib_rep vb ro sc pirbb_rzbias
xcmfb vdd 0 outp outn vcm vcmfb ib_cm pirbb_cmfb
xfb inp inn sump sumn outp outn gsel vdd 0 pirbb_fbnet
clp outp 0 {cload}
cln outn 0 {cload}

* Tian probe from the stack (vb) into the replica's gate (vbr)
vprobe vbr vb dc 0 ac {probe_volts}
iprobe 0 vb dc 0 ac {probe_amps}

.control
* voltage run
ac dec 40 1k 10g
let left = v(vb)
let right = v(vbr)
let into_right = -i(vprobe)
wrdata probe_voltage.txt left right into_right

* current run
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 10g
let left = v(vb)
let right = v(vbr)
let into_right = -i(vprobe)
wrdata probe_current.txt left right into_right
.endc
