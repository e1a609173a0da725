* pirbb loop probe rig

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}
.include gsel.inc

* quiet source, 50 Ohm per side
vsp sp 0 {vcm_ref}
vsn sn 0 {vcm_ref}
rsp sp inp {rsrc}
rsn sn inn {rsrc}

* leaves of pirbb, with the probe between the core outputs and everything they drive
xbias vdd 0 iref ib_tail ib_out ib_rep ib_cm pirbb_bias
xcore vdd 0 sump sumn corep coren vcmfb ib_tail ib_out ib_rep nbias pirbb_core
xcmfb vdd 0 outp outn vcm vcmfb ib_cm pirbb_cmfb
xfb inp inn sump sumn outp outn gsel vdd 0 pirbb_fbnet
clp outp 0 {cload}
cln outn 0 {cload}

* Tian probe, one per side
vprobep outp corep dc 0 ac {probe_volts}
vproben outn coren dc 0 ac {probe_volts} {probe_phase}
iprobep 0 corep dc 0 ac {probe_amps}
iproben 0 coren dc 0 ac {probe_amps} {probe_phase}
