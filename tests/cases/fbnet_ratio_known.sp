* known legs for the feedback network ratio

.param vdd=1.2 vcm_ref=0.65 rsrc=50
.param input_leg=1100 tap4_leg=4400 tap8_leg=8800 n_scale=1
vdd vdd 0 {vdd}
.include ../../benches/gsel.inc

* ideal switches, with their on resistance in the legs
* S4 conducts while gsel is low and S8 while it is high.
.subckt pirbb_fbnet inp inn sump sumn outp outn gsel vdd vss
rinp inp sump {input_leg}
rinn inn sumn {input_leg}
rf4p outp f4p {tap4_leg}
rf4n outn f4n {tap4_leg * n_scale}
rf8p outp f8p {tap8_leg}
rf8n outn f8n {tap8_leg * n_scale}
s4p f4p sump vdd gsel ideal
s4n f4n sumn vdd gsel ideal
s8p f8p sump gsel vss ideal
s8n f8n sumn gsel vss ideal
.model ideal sw vt=0.6 ron=1m roff=1e12
.ends pirbb_fbnet

xdut inp inn sump sumn outp outn gsel vdd 0 pirbb_fbnet

.include ../../benches/fbnet_ratio_measure.inc
.end
