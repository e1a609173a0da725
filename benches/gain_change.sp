* pirbb gain change under signal

.include ../cells/pirbb.spice
.param tone=2meg input_peak=20.1m fast=1n slow=100n

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}

* 0.6 Vppd out at 18 dB, 0.3 Vppd at 12 dB
vsp sp 0 sin({vcm_ref} {input_peak} {tone} 0 0 0)
vsn sn 0 sin({vcm_ref} {input_peak} {tone} 0 0 180)
rsp sp inp {rsrc}
rsn sn inn {rsrc}

* Switch up and down with a fast edge, then with a slow one, each at a peak of
* the tone and 2 us apart.
vgsel gsel_source 0 pwl(0 0 1.125u 0 {1.125u + fast} {vdd} 3.125u {vdd} {3.125u + fast} 0
+ 5.125u 0 {5.125u + slow} {vdd} 7.125u {vdd} {7.125u + slow} 0)
rgsel gsel_source gsel {rsrc}

xdut vdd 0 inp inn outp outn iref vcm gsel pirbb
clp outp 0 {cload}
cln outn 0 {cload}

.control
save outp outn gsel
tran 0.5n 9.125u
linearize v(outp) v(outn) v(gsel)
let vod = v(outp) - v(outn)
let select = v(gsel)
wrdata gain_change.txt vod select
.endc
