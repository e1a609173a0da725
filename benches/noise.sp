* pirbb input-referred noise

.include ../cells/pirbb.spice

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}
.include gsel.inc

* the source resistors load the input but add no noise
vsp sp 0 dc {vcm_ref} ac 0.5
vsn sn 0 dc {vcm_ref} ac 0.5 180
rsp sp inp {rsrc} noisy=0
rsn sn inn {rsrc} noisy=0

xdut vdd 0 inp inn outp outn iref vcm gsel pirbb
clp outp 0 {cload}
cln outn 0 {cload}

.control
* gain from the pins at 1 MHz
ac lin 3 0.9meg 1.1meg
let gain = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac pin_gain find gain at=1meg

* output noise at 1 MHz, referred to the pins
noise v(outp,outn) vsp lin 1 1meg 1meg
setplot noise1
let vn_nv = onoise_spectrum / ac1.pin_gain * 1e9
print vn_nv

* Keep a density sweep for the datasheet. Its gain comes from an .ac run at
* the same points, and its spectrum is the plot before the integrated noise
* that .noise leaves current.
ac dec 10 10k 1g
let sweep_gain = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
noise v(outp,outn) vsp dec 10 10k 1g
setplot previous
let density = onoise_spectrum / ac2.sweep_gain
wrdata noise_density.txt density
.endc
