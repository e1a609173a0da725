* pirbb first stage at the start-up input level

* Stage 1 is read from its own file and probed by device name, so this bench
* runs its schematic also once the core is drawn.
.include ../cells/pirbb_bias.spice
.include ../cells/pirbb_stage1.spice
.param start_input={vcm_ref * 0.8} o1_drop=0.3

* With the outputs at ground the feedback network pulls the OTA inputs to
* about 0.52 V, the CMFB loads are off, and o1 sits high with M6 off.
vdd vdd 0 {vdd}
iref vdd iref {iref}
vin in 0 {start_input}
vcmfb vcmfb 0 {vdd}
vo1p o1p 0 {vdd - o1_drop}
vo1n o1n 0 {vdd - o1_drop}

xbias vdd 0 iref ib_tail ib_out ib_rep ib_cm pirbb_bias
xs1 vdd 0 in in o1p o1n vcmfb ib_tail nbias pirbb_stage1

* the other bias outputs end in diodes like the blocks they feed
xout ib_out ib_out 0 0 sg13_lv_nmos w=4u l=1u ng=1
xrep ib_rep ib_rep 0 0 sg13_lv_nmos w=20u l=1u ng=4
xcm ib_cm ib_cm 0 0 sg13_lv_nmos w=4u l=1u ng=1

.control
save @n.xs1.xm5.nsg13_lv_nmos[ids] @n.xs1.xm3p.nsg13_lv_pmos[ids] @n.xs1.xm3n.nsg13_lv_pmos[ids]
tran 10n 3u
meas tran tail_amps find @n.xs1.xm5.nsg13_lv_nmos[ids] at=3u
meas tran loadp_amps find @n.xs1.xm3p.nsg13_lv_pmos[ids] at=3u
meas tran loadn_amps find @n.xs1.xm3n.nsg13_lv_pmos[ids] at=3u
let tail_ratio = abs(tail_amps) / (abs(loadp_amps) + abs(loadn_amps))
print tail_ratio
.endc
