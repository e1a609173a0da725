* known single-pole amplifier for the ac measurement

.param pole=50meg
vsp inp 0 dc 0.65 ac 0.5
vsn inn 0 dc 0.65 ac 0.5 180

* gain of -4 with one pole
ep xp 0 inp inn -2
en xn 0 inp inn 2
rp xp outp 1k
rn xn outn 1k
cp outp 0 {1 / (6.283185307179586 * 1k * pole)}
cn outn 0 {1 / (6.283185307179586 * 1k * pole)}

.include ../../benches/ac_measure.inc
.end
