* known loop behind a Tian probe

.param loop_gain=20 first_pole=1meg second_pole=100meg probe_volts=1 probe_amps=0

* forward path from the driven node: two buffered RC poles
e1 a 0 right 0 1
r1 a b 1k
c1 b 0 {1 / (6.283185307179586 * first_pole * 1k)}
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 {1 / (6.283185307179586 * second_pole * 1k)}

* inverting driver with 1 kOhm out into a 1 kOhm load, so half its gain returns
e3 e 0 d 0 {-loop_gain}
rout e left 1k
rload right 0 1k

* probe
vprobe right left dc 0 ac {probe_volts}
iprobe 0 left dc 0 ac {probe_amps}

.control
set num_threads=1
ac dec 40 10k 10g
let into_right = -i(vprobe)
wrdata probe_voltage.txt v(left) v(right) into_right
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10k 10g
let into_right = -i(vprobe)
wrdata probe_current.txt v(left) v(right) into_right
.endc
.end
