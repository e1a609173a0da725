* output common mode to vcmfb

* drive both outputs from one source at vcm
vlevel level 0 {vcm_ref}
vstep out level 0

.control
set num_threads=1
save v(vcmfb)

* step the output common mode by 10 mV each way
dc vstep -10m 10m 10m
let vcmfb_v = v(vcmfb)[1]
let cm_gain = (v(vcmfb)[2] - v(vcmfb)[0]) / 20m
print vcmfb_v
print cm_gain
.endc
