* pirbb_iq idle supply power

.include iq_rig.inc

.control
set num_threads=1

* take the idle current from a settled transient
tran 5n 3u
meas tran supply_amps avg i(vdd) from=2u to=3u
meas tran supply_volts avg v(vdd) from=2u to=3u
let supply_mw = -supply_amps * supply_volts * 1000
print supply_mw
.endc
