* known second stage for the zero placement from node voltages

.param gm=5m rzero=500 ccomp=1p cout=1.25p gload=0.3m cnode=1f
vin in 0 dc 0 ac 1
rin in o1 10k
iinj 0 out dc 0 ac 0

* output device as a transconductance out of the output node
gsix out 0 o1 0 {gm}
rout out 0 {1 / gload}
rz o1 zn {rzero}
cz zn 0 {cnode}
cc zn out {ccomp}
cl out 0 {cout}

.control
ac lin 4 5meg 20meg
let o1 = v(o1)
let zero_node = v(zn)
let out = v(out)
wrdata zero_drive.txt o1 zero_node out
alter @vin[acmag] = 0
alter @iinj[acmag] = 1
ac lin 4 5meg 20meg
let o1 = v(o1)
let zero_node = v(zn)
let out = v(out)
wrdata zero_inject.txt o1 zero_node out
.endc
.end
