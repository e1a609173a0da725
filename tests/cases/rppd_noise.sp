* thermal noise of one rppd unit

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
vs a 0 dc 0.1 ac 1
xr1 a b 0 rppd w=2u l=7.5u
rl b 0 1meg noisy=0
.temp 27

.control
op
let ohms = (v(a) - v(b)) / -i(vs)
print ohms
noise v(b) vs lin 1 1meg 1meg
setplot noise1
print onoise_spectrum
.endc
.end
