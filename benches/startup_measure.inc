* settling after the supply ramp

.control
tran 10n 20u uic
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
