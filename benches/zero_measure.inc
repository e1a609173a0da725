* zero placement from the output node's KCL

* Each of o1, zero_node and out is the differential half of an ac vector. gm6,
* output_conductance, rz and cc are scalars from the operating point.
.control
let omega = 2 * pi * frequency
let miller = j(omega) * cc * (out - zero_node)
let rest = -(gm6 * o1 + output_conductance * out + miller) / out
let load_farads = imag(rest) / omega
meas ac cl find load_farads at=10meg
let cl_ff = cl * 1e15
let cc_ff = cc * 1e15
let rz_ohm = rz
let gm6_ms = gm6 * 1e3
let zero_ratio = rz * gm6 / (1 + cl / cc)
print rz_ohm gm6_ms cl_ff cc_ff zero_ratio
.endc
