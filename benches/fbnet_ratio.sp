* pirbb feedback network ratio

.include ../cells/pirbb_fbnet.spice

vdd vdd 0 {vdd}
.include gsel.inc

xdut inp inn sump sumn outp outn gsel vdd 0 pirbb_fbnet

.include fbnet_ratio_measure.inc
