* pirbb output common mode at rest

.include ../cells/pirbb.spice

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}
.include gsel.inc

vsp sp 0 {vcm_ref}
vsn sn 0 {vcm_ref}
rsp sp inp {rsrc}
rsn sn inn {rsrc}

xdut vdd 0 inp inn outp outn iref vcm gsel pirbb
clp outp 0 {cload}
cln outn 0 {cload}

.control
* take the common mode from a settled transient
save outp outn vcm
tran 10n 3u
let common = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran cm_volts avg common from=2u to=3u
let cm_error_mv = cm_volts * 1000
print cm_error_mv
.endc
