* third harmonic of the differential output

.control
tran 0.5n 2u 0 0.5n
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
let phase = 2 * pi * 2e6 * time
let c1 = vod * cos(phase)
let s1 = vod * sin(phase)
let c3 = vod * cos(3 * phase)
let s3 = vod * sin(3 * phase)
* integrate over the last two periods
meas tran c1_int integ c1 from=1u to=2u
meas tran s1_int integ s1 from=1u to=2u
meas tran c3_int integ c3 from=1u to=2u
meas tran s3_int integ s3 from=1u to=2u
let first = sqrt(c1_int^2 + s1_int^2) * 2 / 1u
let third = sqrt(c3_int^2 + s3_int^2) * 2 / 1u
let out_vppd = 2 * first
let hd3_dbc = 20 * log10(third / first)
print out_vppd hd3_dbc
.endc
