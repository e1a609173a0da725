* pirbb start-up from a supply ramp

.include ../cells/pirbb.spice
.param ramp=1u

* supply and reference current ramp together from zero, every node starts at ground
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iref vdd iref pwl(0 0 {ramp} {iref})
vcm vcm 0 {vcm_ref}

vsp sp 0 {vcm_ref}
vsn sn 0 {vcm_ref}
rsp sp inp {rsrc}
rsn sn inn {rsrc}

xdut vdd 0 inp inn outp outn iref vcm pirbb
clp outp 0 {cload}
cln outn 0 {cload}

.control
tran 2n 20u uic
let vgz = v(xdut.xcore.vgz)
meas tran vgz_final avg vgz from=19u to=20u
meas tran outp_final avg v(outp) from=19u to=20u
meas tran outn_final avg v(outn) from=19u to=20u
let vgz_error = abs(vgz / vgz_final - 1)
let outp_error = abs(v(outp) / outp_final - 1)
let outn_error = abs(v(outn) / outn_final - 1)
meas tran vgz_settled when vgz_error=0.01 fall=last
meas tran outp_settled when outp_error=0.01 fall=last
meas tran outn_settled when outn_error=0.01 fall=last
let settle_us = max(vgz_settled, max(outp_settled, outn_settled)) * 1e6
print settle_us
.endc
