* pirbb two-tone intermodulation

.include ../cells/pirbb.spice
.param tone_low=9meg tone_high=11meg input_peak=20.46m

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}
.include gsel.inc

* two equal tones on each side, 0.6 Vppd of composite at the output
vlp lp 0 sin({vcm_ref} {input_peak} {tone_low} 0 0 0)
vsp sp lp sin(0 {input_peak} {tone_high} 0 0 0)
vln ln 0 sin({vcm_ref} {input_peak} {tone_low} 0 0 180)
vsn sn ln sin(0 {input_peak} {tone_high} 0 0 180)
rsp sp inp {rsrc}
rsn sn inn {rsrc}

xdut vdd 0 inp inn outp outn iref vcm gsel pirbb
clp outp 0 {cload}
cln outn 0 {cload}

* keep the last microsecond, which holds both tones whole
.control
tran 0.1n 3u 2u 0.1n
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
wrdata twotone.txt vod
.endc
