* known output currents for the bias measurement

.param vdd=1.2 iref=10u
.param tail_amps=10.2u out_amps=9.9u rep_amps=10u cm_amps=10.1u
vdd vdd 0 {vdd}
iref vdd iref {iref}

* ideal bias, each output a current of its own
.subckt pirbb_bias vdd vss iref ib_tail ib_out ib_rep ib_cm
rref iref vss 50k
itail vdd ib_tail {tail_amps}
iout vdd ib_out {out_amps}
irep vdd ib_rep {rep_amps}
icm vdd ib_cm {cm_amps}
.ends pirbb_bias

xdut vdd 0 iref ib_tail ib_out ib_rep ib_cm pirbb_bias

.include ../../benches/bias_currents_measure.inc
.end
