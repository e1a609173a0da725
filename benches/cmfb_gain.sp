* pirbb CMFB common-mode gain

.include ../cells/pirbb_cmfb.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vcm_ref}
iib vdd ib_cm {iref}

xdut vdd 0 out out vcm vcmfb ib_cm pirbb_cmfb

* stage-1 CMFB loads
* Their drains sit 0.44 V below vdd, the o1 level of the whole amplifier
* (0.760 V at tt, measured once on the schematic from the output_cm bench).
xl1 o1 vcmfb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5
xl2 o1 vcmfb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5
vo1 o1 0 {vdd - 0.44}

.include cmfb_gain_measure.inc
