* pirbb closed-loop frequency response

.include ../cells/pirbb.spice

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}

* source, 50 Ohm per side
vsp sp 0 dc {vcm_ref} ac 0.5
vsn sn 0 dc {vcm_ref} ac 0.5 180
rsp sp inp {rsrc}
rsn sn inn {rsrc}

xdut vdd 0 inp inn outp outn iref vcm pirbb
clp outp 0 {cload}
cln outn 0 {cload}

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
.endc
