* pirbb zero placement on the schematic leaves

* The core's leaves are wired here from their own files rather than through
* pirbb_core, so that the core stays schematic and its devices keep the names
* that the operating-point probes read, also once pirbb_core is drawn.
.include ../cells/pirbb_bias.spice
.include ../cells/pirbb_stage1.spice
.include ../cells/pirbb_stage2.spice
.include ../cells/pirbb_rzbias.spice
.include ../cells/pirbb_cmfb.spice
.include ../cells/pirbb_fbnet.spice

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}
.include gsel.inc

* source, 50 Ohm per side
vsp sp 0 dc {vcm_ref} ac 0.5
vsn sn 0 dc {vcm_ref} ac 0.5 180
rsp sp inp {rsrc}
rsn sn inn {rsrc}

* sump drives the side whose output is outn
xbias vdd 0 iref ib_tail ib_out ib_rep ib_cm pirbb_bias
xs1 vdd 0 sumn sump o1p o1n vcmfb ib_tail nbias pirbb_stage1
xs2 vdd 0 o1p o1n outp outn vgz ib_out vb ro sc pirbb_stage2
xrz vdd 0 vgz ib_rep vb ro sc pirbb_rzbias
xcmfb vdd 0 outp outn vcm vcmfb ib_cm pirbb_cmfb
xfb inp inn sump sumn outp outn gsel vdd 0 pirbb_fbnet
clp outp 0 {cload}
cln outn 0 {cload}

.control
* take the differential half of the response
ac dec 20 1meg 100meg
let o1 = (v(o1p) - v(o1n)) / 2
let zero_node = (v(xs2.zp) - v(xs2.zn)) / 2
let out = (v(outp) - v(outn)) / 2

* read the p side at the operating point of the ac run
let gm6 = @n.xs2.xm6p.nsg13_lv_pmos[gm]
let output_conductance = @n.xs2.xm6p.nsg13_lv_pmos[gds] + @n.xs2.xm7p.nsg13_lv_nmos[gds]
let rz = 1 / @n.xs2.xm8p.nsg13_lv_pmos[gds]
let cc = @c.xs2.xccp.c1[capacitance]
.endc

.include zero_measure.inc
