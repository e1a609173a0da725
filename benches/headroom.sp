* pirbb replica headroom

* The replica is read from its own files, so its devices keep their names
* when the core is extracted.
.include ../cells/pirbb_bias.spice
.include ../cells/pirbb_stage2.spice
.include ../cells/pirbb_rzbias.spice

vdd vdd 0 {vdd}
iref vdd iref {iref}

* outputs held at the common-mode reference
voutp outp 0 {vcm_ref}
voutn outn 0 {vcm_ref}

* The first stage holds o1 where M6 carries the sink current, which is the
* level that the replica loop drives vb to, so o1 is tied to vb here.
xbias vdd 0 iref ib_tail ib_out ib_rep ib_cm pirbb_bias
xs2 vdd 0 vb vb outp outn vgz ib_out vb ro sc pirbb_stage2
xrz vdd 0 vgz ib_rep vb ro sc pirbb_rzbias

* the other bias outputs end in diodes like the blocks they feed
xtail ib_tail ib_tail 0 0 sg13_lv_nmos w=10u l=1u ng=4
xcm ib_cm ib_cm 0 0 sg13_lv_nmos w=4u l=1u ng=1

.control
save v(vdd) v(vb) v(vgz) v(ro) v(xrz.gs) v(xrz.tail) v(xrz.da) v(xrz.h) v(ib_rep)
save @n.xrz.xm11.nsg13_lv_pmos[vdss] @n.xrz.xm10.nsg13_lv_pmos[vdss] @n.xrz.xm9.nsg13_lv_nmos[vdss]
save @n.xrz.xm9d.nsg13_lv_nmos[vdss] @n.xrz.xmh.nsg13_lv_pmos[vdss] @n.xrz.xmbd.nsg13_lv_nmos[vdss]
save @n.xrz.xmt.nsg13_lv_nmos[vdss] @n.xrz.xma.nsg13_lv_nmos[vdss] @n.xrz.xmb.nsg13_lv_nmos[vdss]
save @n.xrz.xmla.nsg13_lv_pmos[vdss] @n.xrz.xmlb.nsg13_lv_pmos[vdss]
save @n.xs2.xm6r.nsg13_lv_pmos[vdss] @n.xs2.xm7r.nsg13_lv_nmos[vdss]
tran 10n 10u

* node levels at the end
meas tran vdd_level find v(vdd) at=10u
meas tran vb_level find v(vb) at=10u
meas tran vgz_level find v(vgz) at=10u
meas tran ro_level find v(ro) at=10u
meas tran gs_level find v(xrz.gs) at=10u
meas tran tail_level find v(xrz.tail) at=10u
meas tran da_level find v(xrz.da) at=10u
meas tran h_level find v(xrz.h) at=10u
meas tran rep_level find v(ib_rep) at=10u

* saturation voltages
meas tran vdss11 find @n.xrz.xm11.nsg13_lv_pmos[vdss] at=10u
meas tran vdss10 find @n.xrz.xm10.nsg13_lv_pmos[vdss] at=10u
meas tran vdss9 find @n.xrz.xm9.nsg13_lv_nmos[vdss] at=10u
meas tran vdss9d find @n.xrz.xm9d.nsg13_lv_nmos[vdss] at=10u
meas tran vdssh find @n.xrz.xmh.nsg13_lv_pmos[vdss] at=10u
meas tran vdssbd find @n.xrz.xmbd.nsg13_lv_nmos[vdss] at=10u
meas tran vdsst find @n.xrz.xmt.nsg13_lv_nmos[vdss] at=10u
meas tran vdssa find @n.xrz.xma.nsg13_lv_nmos[vdss] at=10u
meas tran vdssb find @n.xrz.xmb.nsg13_lv_nmos[vdss] at=10u
meas tran vdssla find @n.xrz.xmla.nsg13_lv_pmos[vdss] at=10u
meas tran vdsslb find @n.xrz.xmlb.nsg13_lv_pmos[vdss] at=10u
meas tran vdss6r find @n.xs2.xm6r.nsg13_lv_pmos[vdss] at=10u
meas tran vdss7r find @n.xs2.xm7r.nsg13_lv_nmos[vdss] at=10u

* margins of the replica stack
let margin11 = vdd_level - vb_level - vdss11
let margin10 = vb_level - vgz_level - vdss10
let margin9 = vgz_level - vdss9
let margin9d = gs_level - vdss9d
let margin_h = vdd_level - gs_level - vdssh

* margins of the output-stage replica
let margin6r = vdd_level - ro_level - vdss6r
let margin7r = ro_level - vdss7r

* margins of the error amplifier
let margin_bd = rep_level - vdssbd
let margin_t = tail_level - vdsst
let margin_a = da_level - tail_level - vdssa
let margin_b = h_level - tail_level - vdssb
let margin_la = vdd_level - da_level - vdssla
let margin_lb = vdd_level - h_level - vdsslb

let stack = min(margin11, min(margin10, min(margin9, min(margin9d, margin_h))))
let replica = min(margin6r, margin7r)
let amplifier = min(margin_bd, min(margin_t, min(margin_a, min(margin_b, min(margin_la, margin_lb)))))
let margin_mv = min(stack, min(replica, amplifier)) * 1000
print margin11 margin10 margin9 margin9d margin_h margin6r margin7r
print margin_bd margin_t margin_a margin_b margin_la margin_lb margin_mv
.endc
