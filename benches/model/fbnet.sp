* pirbb feedback network alone

.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
.include ../gsel.inc

* summing node driven, inputs and outputs held at the common mode
vsum sump 0 dc {vcm_ref} ac 1
vin inp 0 {vcm_ref}
vout outp 0 {vcm_ref}
vsumn sumn 0 {vcm_ref}
vinn inn 0 {vcm_ref}
voutn outn 0 {vcm_ref}
xfb inp inn sump sumn outp outn gsel vdd 0 pirbb_fbnet

.control
set num_threads=1
ac dec 1 1k 100meg
let input_leg = 1 / i(vin)
let feedback_leg = 1 / i(vout)
let sum_admittance = -i(vsum)
wrdata fbnet.txt input_leg feedback_leg sum_admittance
.endc
