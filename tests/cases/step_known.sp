* known step response for the step measurement

.param step_gain=-3.5
vsp inp 0 pwl(0 0.65 1u 0.65 1.0001u 0.69)
vsn inn 0 0.65
bp outp 0 v = 0.65 + 0.5 * {step_gain} * (v(inp) - v(inn))
bn outn 0 v = 0.65 - 0.5 * {step_gain} * (v(inp) - v(inn))

.include ../../benches/step_measure.inc
.end
