* input-referred offset

.control
tran 10n 2u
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
