* pirbb I and Q pair

.include pirbb_bias.spice
.include pirbb_core.spice
.include pirbb_cmfb.spice
.include pirbb_fbnet.spice

.subckt pirbb_iq vdd vss inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q iref_i iref_q vcm gsel

* I channel
xbias_i vdd vss iref_i ib_tail_i ib_out ib_rep_i ib_cm_i pirbb_bias
xcore_i vdd vss sump_i sumn_i outp_i outn_i vcmfb_i ib_tail_i ib_out ib_rep_i nbias pirbb_core
xcmfb_i vdd vss outp_i outn_i vcm vcmfb_i ib_cm_i pirbb_cmfb
xfb_i inp_i inn_i sump_i sumn_i outp_i outn_i gsel vdd vss pirbb_fbnet

* Q channel
* The tail gate nbias and the sink gate ib_out are joined with I's, so both
* reference diodes carry the two bias currents and only the output devices
* differ between the channels.
xbias_q vdd vss iref_q ib_tail_q ib_out ib_rep_q ib_cm_q pirbb_bias
xcore_q vdd vss sump_q sumn_q outp_q outn_q vcmfb_q ib_tail_q ib_out ib_rep_q nbias pirbb_core
xcmfb_q vdd vss outp_q outn_q vcm vcmfb_q ib_cm_q pirbb_cmfb
xfb_q inp_q inn_q sump_q sumn_q outp_q outn_q gsel vdd vss pirbb_fbnet

.ends pirbb_iq
