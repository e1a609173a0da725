* pirbb gain with the input common mode off vcm

.include ../cells/pirbb.spice
.param input_cm_offset=0

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}
.include gsel.inc

* source, 50 Ohm per side, at the mixer's common mode
vsp sp 0 dc {vcm_ref + input_cm_offset} ac 0.5
vsn sn 0 dc {vcm_ref + input_cm_offset} ac 0.5 180
rsp sp spr {rsrc}
rsn sn inn {rsrc}
vleg spr inp 0

xdut vdd 0 inp inn outp outn iref vcm gsel pirbb
clp outp 0 {cload}
cln outn 0 {cload}

.control
set num_threads=1

* note which gain switch gsel closes, from the sources' own values
set gsel_high = 0
if @vgsel[dc] > 0.5 * @vdd[dc]
  set gsel_high = 1
end

ac lin 1 1meg 1meg
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(gain)
print gain_db

* Read the p side's switches from their voltages and the input leg's current.
* The core's input draws no current at 1 MHz, so the same current runs on
* through the closed gain switch into the feedback string.
let leg_current = i(vleg)
let sin_ohms = real((v(xdut.xfb.ip) - v(xdut.sump)) / leg_current)
if $gsel_high = 1
  let s8_ohms = real((v(xdut.sump) - v(xdut.xfb.f8p)) / leg_current)
  print sin_ohms s8_ohms
else
  let s4_ohms = real((v(xdut.sump) - v(xdut.xfb.f4p)) / leg_current)
  print sin_ohms s4_ohms
end
.endc
