* pirbb replica headroom

* The replica is read from its own file, so its devices keep their names
* when the core is extracted.
.include ../cells/pirbb_bias.spice
.include ../cells/pirbb_rzbias.spice

vdd vdd 0 {vdd}
iref vdd iref {iref}

xbias vdd 0 iref ib_tail ib_out ib_rep ib_cm pirbb_bias
xrz vdd 0 vgz ib_rep pirbb_rzbias

* the other bias outputs end in diodes like the blocks they feed
xtail ib_tail ib_tail 0 0 sg13_lv_nmos w=10u l=1u ng=4
xout ib_out ib_out 0 0 sg13_lv_nmos w=4u l=1u ng=1
xcm ib_cm ib_cm 0 0 sg13_lv_nmos w=4u l=1u ng=1

.control
save v(vgz) v(xrz.vb) v(vdd)
save @n.xrz.xm9.nsg13_lv_nmos[vdss] @n.xrz.xm10.nsg13_lv_pmos[vdss] @n.xrz.xm11.nsg13_lv_pmos[vdss]
tran 10n 5u
meas tran vds9 find v(vgz) at=5u
meas tran vds10 find v(xrz.vb) at=5u
meas tran vgz_level find v(vgz) at=5u
meas tran vb_level find v(xrz.vb) at=5u
meas tran vdd_level find v(vdd) at=5u
meas tran vdss9 find @n.xrz.xm9.nsg13_lv_nmos[vdss] at=5u
meas tran vdss10 find @n.xrz.xm10.nsg13_lv_pmos[vdss] at=5u
meas tran vdss11 find @n.xrz.xm11.nsg13_lv_pmos[vdss] at=5u
let margin9 = vgz_level - vdss9
let margin10 = vb_level - vgz_level - vdss10
let margin11 = vdd_level - vb_level - vdss11
let margin_mv = min(margin9, min(margin10, margin11)) * 1000
print margin9 margin10 margin11 margin_mv
.endc
