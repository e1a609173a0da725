* pirbb output clipping, DC sweep of the whole amplifier

.include header.spice
.include cells.spice
.include pirbb_top.spice

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}
.include ../gsel.inc

* differential source, 50 Ohm per side
vdiff diff 0 0
bsp sp 0 v = {vcm_ref} + v(diff) / 2
bsn sn 0 v = {vcm_ref} - v(diff) / 2
rsp sp inp {rsrc}
rsn sn inn {rsrc}

xdut vdd 0 inp inn outp outn iref vcm gsel pirbb
clp outp 0 {cload}
cln outn 0 {cload}

.control
set num_threads=1
dc vdiff -1 1 0.02
let vod = v(outp) - v(outn)
wrdata clip.txt vod
.endc
