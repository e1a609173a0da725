* pirbb_iq channel match

.include iq_rig.inc

.control
set num_threads=1
set wr_singlescale

* record the gain setting that gsel selects
op
let setting = v(gsel_source) / v(vdd)
wrdata iq_setting.txt setting

* write both responses at the three judged frequencies
ac lin 1 1meg 1meg
let h_i = (v(outp_i) - v(outn_i)) / (v(inp_i) - v(inn_i))
let h_q = (v(outp_q) - v(outn_q)) / (v(inp_q) - v(inn_q))
wrdata iq_1mhz.txt h_i h_q
ac lin 1 10meg 10meg
let h_i = (v(outp_i) - v(outn_i)) / (v(inp_i) - v(inn_i))
let h_q = (v(outp_q) - v(outn_q)) / (v(inp_q) - v(inn_q))
wrdata iq_10mhz.txt h_i h_q
ac lin 1 25meg 25meg
let h_i = (v(outp_i) - v(outn_i)) / (v(inp_i) - v(inn_i))
let h_q = (v(outp_q) - v(outn_q)) / (v(inp_q) - v(inn_q))
wrdata iq_25mhz.txt h_i h_q
.endc
