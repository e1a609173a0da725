* pirbb zero placement

.include ../cells/pirbb.spice

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}
.include gsel.inc

* source, 50 Ohm per side
vsp sp 0 dc {vcm_ref} ac 0.5
vsn sn 0 dc {vcm_ref} ac 0.5 180
rsp sp inp {rsrc}
rsn sn inn {rsrc}

xdut vdd 0 inp inn outp outn iref vcm gsel pirbb
clp outp 0 {cload}
cln outn 0 {cload}

* 1 A into the output node of each differential half, off in the first run
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0 180

* The Miller nodes are read through their labels in the drawn core's top cell,
* so this bench needs the extracted core and has no schematic form.
.control
* drive the inputs
ac lin 4 5meg 20meg
let o1 = (v(xdut.xcore.o1p) - v(xdut.xcore.o1n)) / 2
let zero_node = (v(xdut.xcore.xs2_zp) - v(xdut.xcore.xs2_zn)) / 2
let out = (v(outp) - v(outn)) / 2
wrdata zero_drive.txt o1 zero_node out

* inject into the outputs with the inputs quiet
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac lin 4 5meg 20meg
let o1 = (v(xdut.xcore.o1p) - v(xdut.xcore.o1n)) / 2
let zero_node = (v(xdut.xcore.xs2_zp) - v(xdut.xcore.xs2_zn)) / 2
let out = (v(outp) - v(outn)) / 2
wrdata zero_inject.txt o1 zero_node out
.endc
