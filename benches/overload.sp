* pirbb recovery from an input overload

.include ../cells/pirbb.spice
.param overload_volts=320m overload_at=1u release_at=2u

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}
.include gsel.inc

* eight times the full-scale input for 1 us
vsp sp 0 pwl(0 {vcm_ref} {overload_at} {vcm_ref} {overload_at + tedge} {vcm_ref + overload_volts}
+ {release_at} {vcm_ref + overload_volts} {release_at + tedge} {vcm_ref})
vsn sn 0 pwl(0 {vcm_ref} {overload_at} {vcm_ref} {overload_at + tedge} {vcm_ref - overload_volts}
+ {release_at} {vcm_ref - overload_volts} {release_at + tedge} {vcm_ref})
rsp sp inp {rsrc}
rsn sn inn {rsrc}

xdut vdd 0 inp inn outp outn iref vcm gsel pirbb
clp outp 0 {cload}
cln outn 0 {cload}

* settle within 1 percent of the 0.6 V full-scale output after the release at 2 us
.control
let release_at = 2u
let tolerance = 6m
.endc

.include overload_measure.inc
