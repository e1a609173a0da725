* known distortion for the hd3 measurement

.param third_dbc=-50
bp outp 0 v = 0.65 + 0.15 * sin(2 * pi * 2e6 * time) + 0.15 * pow(10, {third_dbc} / 20) * sin(3 * 2 * pi * 2e6 * time + 0.5)
bn outn 0 v = 0.65 - 0.15 * sin(2 * pi * 2e6 * time) - 0.15 * pow(10, {third_dbc} / 20) * sin(3 * 2 * pi * 2e6 * time + 0.5)
rp outp 0 1k
rn outn 0 1k

.include ../../benches/hd3_measure.inc
.end
