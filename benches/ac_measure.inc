* closed-loop gain and bandwidth

.control
ac dec 50 10k 10g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gdb = db(gain)
meas ac gain_db find gdb at=1meg
meas ac dc_db find gdb at=10k
let edge = dc_db - 3
meas ac bw when gdb=edge fall=1
let bw_mhz = bw / 1e6
print bw_mhz

* keep the response for the datasheet
wrdata closed_loop.txt gain
.endc
