* pirbb core open loop into its real load

.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
iref vdd iref {iref}
vcm vcm 0 {vcm_ref}
.include ../gsel.inc

* quiet source, 50 Ohm per side
vsp sp 0 {vcm_ref}
vsn sn 0 {vcm_ref}
rsp sp inp {rsrc}
rsn sn inn {rsrc}

* leaves of pirbb, the core's inputs taken off the summing nodes
xbias vdd 0 iref ib_tail ib_out ib_rep ib_cm pirbb_bias
xcore vdd 0 corep coren outp outn vcmfb ib_tail ib_out ib_rep nbias pirbb_core
xcmfb vdd 0 outp outn vcm vcmfb ib_cm pirbb_cmfb
xfb inp inn sump sumn outp outn gsel vdd 0 pirbb_fbnet
clp outp 0 {cload}
cln outn 0 {cload}

* The 1 GH chokes close the loop at DC only, so the core keeps its operating
* point while the AC drive sees the open loop.
lbreakp sump corep 1e9
lbreakn sumn coren 1e9
cdrivep drivep corep 1
cdriven driven coren 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac 0.5 180

.control
set num_threads=1
ac dec 40 1k 10g
let core = (v(outp) - v(outn)) / (v(corep) - v(coren))
let feedback = (v(sump) - v(sumn)) / (v(outp) - v(outn))
let input_admittance = -i(vdrivep) / v(corep)
wrdata openloop.txt core feedback input_admittance
.endc
