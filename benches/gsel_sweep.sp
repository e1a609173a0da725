* pirbb gain across a gsel sweep

.include ../cells/pirbb.spice

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}
vgsel gsel_source 0 0
rgsel gsel_source gsel {rsrc}

* a small differential input, so that the DC gain reads at every gsel level
vsp sp 0 {vcm_ref + 5m}
vsn sn 0 {vcm_ref - 5m}
rsp sp inp {rsrc}
rsn sn inn {rsrc}

xdut vdd 0 inp inn outp outn iref vcm gsel pirbb
clp outp 0 {cload}
cln outn 0 {cload}

* Sweep gsel in 1 mV steps through the band between the legal low and high
* levels of every corner. An open loop at any level shows as a gain far above 8.
.control
dc vgsel 0.2 0.8 0.001
let gain = -(v(outp) - v(outn)) / (v(inp) - v(inn))
let supply = -i(vdd)
wrdata gsel_sweep.txt gain supply
let gain_max = maximum(gain)
let gain_min = minimum(gain)
print gain_max gain_min
.endc
