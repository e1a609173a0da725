* pirbb bias output currents

.include ../cells/pirbb_bias.spice

.control
set num_threads=1
.endc

vdd vdd 0 {vdd}
iref vdd iref {iref}

xdut vdd 0 iref ib_tail ib_out ib_rep ib_cm pirbb_bias

.include bias_currents_measure.inc
