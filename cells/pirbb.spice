* pirbb baseband amplifier

.include pirbb_bias.spice
.include pirbb_core.spice
.include pirbb_cmfb.spice
.include pirbb_fbnet.spice

.subckt pirbb vdd vss inp inn outp outn iref vcm gsel

xbias vdd vss iref ib_tail ib_out ib_rep ib_cm pirbb_bias
xcore vdd vss sump sumn outp outn vcmfb ib_tail ib_out ib_rep nbias pirbb_core
xcmfb vdd vss outp outn vcm vcmfb ib_cm pirbb_cmfb
xfb inp inn sump sumn outp outn gsel vdd vss pirbb_fbnet

.ends pirbb
