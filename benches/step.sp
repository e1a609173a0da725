* pirbb step response

.include ../cells/pirbb.spice
.param step_volts=40m step_at=1u

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}
.include gsel.inc

* A step on inp alone moves the input common mode too, so a common-mode loop
* of the wrong sign leaves its balanced point here.
vsp sp 0 pwl(0 {vcm_ref} {step_at} {vcm_ref} {step_at + tedge} {vcm_ref + step_volts})
vsn sn 0 {vcm_ref}
rsp sp inp {rsrc}
rsn sn inn {rsrc}

xdut vdd 0 inp inn outp outn iref vcm gsel pirbb
clp outp 0 {cload}
cln outn 0 {cload}

.include step_measure.inc

