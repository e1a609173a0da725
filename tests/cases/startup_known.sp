* known settling for the start-up measurement

.param replica_tau=0.5u output_tau=1u

* the replica node sits where the bench probes it, inside xdut.xcore
.subckt known_core
bz vgz 0 v = 0.3 * (1 - exp(-time / {replica_tau}))
rz vgz 0 1k
.ends
.subckt known_top
xcore known_core
.ends
xdut known_top

bp outp 0 v = 0.65 * (1 - exp(-time / {output_tau}))
bn outn 0 v = 0.65 * (1 - exp(-time / {output_tau}))
rp outp 0 1k
rn outn 0 1k

.include ../../benches/startup_measure.inc
.end
