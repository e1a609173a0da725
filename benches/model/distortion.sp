* pirbb third harmonic with its phase

.include header.spice
.include cells.spice
.include pirbb_top.spice
.param tone=2meg input_peak=40.2m

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}

* 0.16 Vppd at the sources gives 0.6 Vppd out
vsp sp 0 sin({vcm_ref} {input_peak} {tone} 0 0 0)
vsn sn 0 sin({vcm_ref} {input_peak} {tone} 0 0 180)
rsp sp inp {rsrc}
rsn sn inn {rsrc}

xdut vdd 0 inp inn outp outn iref vcm pirbb
clp outp 0 {cload}
cln outn 0 {cload}

.include hd3_measure.inc
