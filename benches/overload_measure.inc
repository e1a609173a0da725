* recovery from an input overload

* The deck sets release_at (s) and tolerance (V) before this block. The
* output must come back within tolerance and vgz within 1 percent.
.control
tran 1n 6u
let vod = v(outp) - v(outn)
let vgz = v(xdut.xcore.vgz)
meas tran vod_final avg vod from=5.5u to=6u
meas tran vgz_final avg vgz from=5.5u to=6u
meas tran vgz_quiet avg vgz from=0.5u to=0.95u
meas tran vgz_low min vgz from=1u to=6u
meas tran vgz_high max vgz from=1u to=6u
let vgz_excursion_mv = max(vgz_high - vgz_quiet, vgz_quiet - vgz_low) * 1000
let vod_error = abs(vod - vod_final)
let vgz_error = abs(vgz / vgz_final - 1)
meas tran vod_settled when vod_error=tolerance fall=last
meas tran vgz_settled when vgz_error=0.01 fall=last
let recovery_ns = (max(vod_settled, vgz_settled) - release_at) * 1e9
print vgz_excursion_mv recovery_ns
.endc
