* pirbb input-referred offset

.include ../cells/pirbb.spice
.param probe_volts=20m probe_at=1u

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}

* quiet inputs, then a small differential step that gives this sample's gain
vsp sp 0 pwl(0 {vcm_ref} {probe_at} {vcm_ref} {probe_at + tedge} {vcm_ref + probe_volts / 2})
vsn sn 0 pwl(0 {vcm_ref} {probe_at} {vcm_ref} {probe_at + tedge} {vcm_ref - probe_volts / 2})
rsp sp inp {rsrc}
rsn sn inn {rsrc}

xdut vdd 0 inp inn outp outn iref vcm pirbb
clp outp 0 {cload}
cln outn 0 {cload}

.control
tran 1n 2u
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
meas tran vod_quiet avg vod from=0.7u to=0.95u
meas tran vod_probe avg vod from=1.7u to=1.95u
meas tran vid_quiet avg vid from=0.7u to=0.95u
meas tran vid_probe avg vid from=1.7u to=1.95u
let gain = (vod_probe - vod_quiet) / (vid_probe - vid_quiet)
let vos_mv = (vod_quiet / gain - vid_quiet) * 1000
print gain vos_mv
.endc
