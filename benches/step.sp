* pirbb step response

.include ../cells/pirbb.spice
.param step_volts=40m step_at=1u

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}

* A step on inp alone moves the input common mode too, so a common-mode loop
* of the wrong sign leaves its balanced point here.
vsp sp 0 pwl(0 {vcm_ref} {step_at} {vcm_ref} {step_at + tedge} {vcm_ref + step_volts})
vsn sn 0 {vcm_ref}
rsp sp inp {rsrc}
rsn sn inn {rsrc}

xdut vdd 0 inp inn outp outn iref vcm pirbb
clp outp 0 {cload}
cln outn 0 {cload}

.control
tran 1n 3u
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
meas tran vod_before avg vod from=0.7u to=0.95u
meas tran vod_after avg vod from=2.7u to=2.95u
meas tran vid_before avg vid from=0.7u to=0.95u
meas tran vid_after avg vid from=2.7u to=2.95u
meas tran cm_after avg v(outp) from=2.7u to=2.95u
let gain = -(vod_after - vod_before) / (vid_after - vid_before)
print gain
* report an inverted or dead step as no gain at all
if gain > 0
  let gain_db = 20 * log10(gain)
  print gain_db
else
  echo "gain_db = nan"
end
.endc
