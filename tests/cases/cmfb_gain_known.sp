* known common-mode gain for the CMFB measurement

.param vdd=1.2 vcm_ref=0.65 iref=10e-6
.param known_gain=-0.5 known_level=0.63
vdd vdd 0 {vdd}
vcm vcm 0 {vcm_ref}
iib vdd ib_cm {iref}

* ideal stand-in, vcmfb follows the mean of the outputs about vcm
.subckt pirbb_cmfb vdd vss outp outn vcm vcmfb ib_cm
ecm vcmfb vss vol={known_level + known_gain * ((v(outp) + v(outn)) / 2 - v(vcm))}
rib ib_cm vss 10k
.ends pirbb_cmfb

xdut vdd 0 out out vcm vcmfb ib_cm pirbb_cmfb
rload vcmfb vdd 100k

.include ../../benches/cmfb_gain_measure.inc
.end
