* known second stage for the zero-placement measurement

.param gm=5m rzero=500 ccomp=1p cout=1.25p gload=0.3m
vin in 0 dc 0 ac 1
rin in o1 10k

* output device as a transconductance out of the output node
gsix out 0 o1 0 {gm}
rout out 0 {1 / gload}
rz o1 zn {rzero}
cc zn out {ccomp}
cl out 0 {cout}

.control
ac dec 20 1meg 100meg
let o1 = v(o1)
let zero_node = v(zn)
let out = v(out)
let gm6 = @gsix[gain]
let output_conductance = 1 / @rout[resistance]
let rz = @rz[resistance]
let cc = @cc[capacitance]
.endc

.include ../../benches/zero_measure.inc
.end
