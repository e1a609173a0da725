* known recovery for the overload measurement

.param recovery_tau=100n replica_tau=50n kick=10m

* the replica node sits where the bench probes it, inside xdut.xcore
.subckt known_core
bz vgz 0 v = 0.3 + {kick} * ((time > 1u) * (time < 2u) + (time >= 2u) * exp(-(time - 2u) / {replica_tau}))
rz vgz 0 1k
.ends
.subckt known_top
xcore known_core
.ends
xdut known_top

* outputs pinned at 0.3 V apart until the release at 2 us, then an exponential return
bp outp 0 v = 0.65 + 0.15 * ((time > 1u) * (time < 2u) + (time >= 2u) * exp(-(time - 2u) / {recovery_tau}))
bn outn 0 v = 0.65 - 0.15 * ((time > 1u) * (time < 2u) + (time >= 2u) * exp(-(time - 2u) / {recovery_tau}))
rp outp 0 1k
rn outn 0 1k

.control
let release_at = 2u
let tolerance = 6m
.endc

.include ../../benches/overload_measure.inc
.end
