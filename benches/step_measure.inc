* settled step gain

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

* keep the waveform for the datasheet
let vocm = (v(outp) + v(outn)) / 2
wrdata step_wave.txt vid vod vocm
.endc
