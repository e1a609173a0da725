* pirbb closed-loop frequency response

.include ../cells/pirbb.spice

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}
.include gsel.inc

* source, 50 Ohm per side
vsp sp 0 dc {vcm_ref} ac 0.5
vsn sn 0 dc {vcm_ref} ac 0.5 180
rsp sp inp {rsrc}
rsn sn inn {rsrc}

xdut vdd 0 inp inn outp outn iref vcm gsel pirbb
clp outp 0 {cload}
cln outn 0 {cload}

.include ac_measure.inc

