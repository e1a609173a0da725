* known offset for the offset measurement

.param offset_gain=-3.9 input_offset=1.7m
vsp inp 0 pwl(0 0.65 1u 0.65 1.0001u 0.66)
vsn inn 0 pwl(0 0.65 1u 0.65 1.0001u 0.64)
bp outp 0 v = 0.65 + 0.5 * {offset_gain} * (v(inp) - v(inn) + {input_offset})
bn outn 0 v = 0.65 - 0.5 * {offset_gain} * (v(inp) - v(inn) + {input_offset})

.include ../../benches/offset_measure.inc
.end
