* output currents of the bias block against iref

* hold each output at the level of the block that it feeds
* The levels are those of the whole amplifier at tt on the schematic, read once
* from the deck that `signoff sim signoff/pirbb.toml power --corner tt --schematic`
* writes, rerun with the four pins averaged from 2 to 3 us.
vhold_tail ib_tail 0 0.557
vhold_out ib_out 0 0.419
vhold_rep ib_rep 0 0.261
vhold_cm ib_cm 0 0.333
.csparam iref_amps={iref}

.control

* settle from the operating point
tran 10n 2u
meas tran tail_amps avg i(vhold_tail) from=1.5u to=2u
meas tran out_amps avg i(vhold_out) from=1.5u to=2u
meas tran rep_amps avg i(vhold_rep) from=1.5u to=2u
meas tran cm_amps avg i(vhold_cm) from=1.5u to=2u

* print each current and the error of the output farthest from iref
let iref_ua = iref_amps * 1e6
let ib_tail_ua = tail_amps * 1e6
let ib_out_ua = out_amps * 1e6
let ib_rep_ua = rep_amps * 1e6
let ib_cm_ua = cm_amps * 1e6
print iref_ua ib_tail_ua ib_out_ua ib_rep_ua ib_cm_ua
compose currents values tail_amps out_amps rep_amps cm_amps
let current_error_pct = 100 * vecmax(abs(currents / iref_amps - 1))
print current_error_pct
.endc
