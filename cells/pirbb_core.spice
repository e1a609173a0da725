* pirbb OTA core

.include pirbb_stage1.spice
.include pirbb_stage2.spice
.include pirbb_rzbias.spice

.subckt pirbb_core vdd vss sump sumn outp outn vcmfb ib_tail ib_out ib_rep nbias

* sump drives the side whose output is outn, so the loop through fbnet is negative
xs1 vdd vss sumn sump o1p o1n vcmfb ib_tail nbias pirbb_stage1
xs2 vdd vss o1p o1n outp outn vgz ib_out vb ro sc pirbb_stage2
xrz vdd vss vgz ib_rep vb ro sc pirbb_rzbias

.ends pirbb_core
