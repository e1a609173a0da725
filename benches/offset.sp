* pirbb input-referred offset

.include ../cells/pirbb.spice
.param probe_volts=20m probe_at=1u

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}
.include gsel.inc

* quiet inputs, then a small differential step that gives this sample's gain
vsp sp 0 pwl(0 {vcm_ref} {probe_at} {vcm_ref} {probe_at + tedge} {vcm_ref + probe_volts / 2})
vsn sn 0 pwl(0 {vcm_ref} {probe_at} {vcm_ref} {probe_at + tedge} {vcm_ref - probe_volts / 2})
rsp sp inp {rsrc}
rsn sn inn {rsrc}

xdut vdd 0 inp inn outp outn iref vcm gsel pirbb
clp outp 0 {cload}
cln outn 0 {cload}

.include offset_measure.inc

