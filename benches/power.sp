* pirbb idle supply power

.include ../cells/pirbb.spice

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}
.include gsel.inc

vsp sp 0 {vcm_ref}
vsn sn 0 {vcm_ref}
rsp sp inp {rsrc}
rsn sn inn {rsrc}

xdut vdd 0 inp inn outp outn iref vcm gsel pirbb
clp outp 0 {cload}
cln outn 0 {cload}

.control
* take the idle current from a settled transient
tran 5n 3u
meas tran supply_amps avg i(vdd) from=2u to=3u
meas tran supply_volts avg v(vdd) from=2u to=3u
let supply_mw = -supply_amps * supply_volts * 1000
print supply_mw
let supply_ma = -supply_amps * 1000
print supply_ma
.endc
