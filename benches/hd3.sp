* pirbb third harmonic

.include ../cells/pirbb.spice
.param tone=2meg

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}
.include gsel.inc

* 0.16 Vppd at the sources gives 0.6 Vppd out at 12 dB through 50 Ohm and Rin, and 0.08 Vppd at 18 dB
.param input_peak={gsel_level > 0.5 ? 20.1m : 40.2m}
vsp sp 0 sin({vcm_ref} {input_peak} {tone} 0 0 0)
vsn sn 0 sin({vcm_ref} {input_peak} {tone} 0 0 180)
rsp sp inp {rsrc}
rsn sn inn {rsrc}

xdut vdd 0 inp inn outp outn iref vcm gsel pirbb
clp outp 0 {cload}
cln outn 0 {cload}

.include hd3_measure.inc

