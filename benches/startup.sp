* pirbb start-up from a supply ramp

.include ../cells/pirbb.spice
.param ramp=1u

* supply and reference current ramp together from zero, every node starts at ground
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iref vdd iref pwl(0 0 {ramp} {iref})
vcm vcm 0 {vcm_ref}
.include gsel.inc

vsp sp 0 {vcm_ref}
vsn sn 0 {vcm_ref}
rsp sp inp {rsrc}
rsn sn inn {rsrc}

xdut vdd 0 inp inn outp outn iref vcm gsel pirbb
clp outp 0 {cload}
cln outn 0 {cload}

.include startup_measure.inc

