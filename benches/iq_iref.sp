* pirbb_iq phase with unequal reference currents

.include iq_rig.inc

.control
set num_threads=1
set wr_singlescale

* record the gain setting that gsel selects, from the sources' own values
let setting = @vgsel[dc] / @vdd[dc]
wrdata iq_setting.txt setting

* take the 25 MHz responses with equal currents, then with iref_q 5 percent high
ac lin 1 25meg 25meg
let h_i = (v(outp_i) - v(outn_i)) / (v(inp_i) - v(inn_i))
let h_q = (v(outp_q) - v(outn_q)) / (v(inp_q) - v(inn_q))
wrdata iq_response.txt h_i h_q
alterparam iref_q_scale=1.05
reset
ac lin 1 25meg 25meg
let h_i = (v(outp_i) - v(outn_i)) / (v(inp_i) - v(inn_i))
let h_q = (v(outp_q) - v(outn_q)) / (v(inp_q) - v(inn_q))
wrdata iq_response_imbalanced.txt h_i h_q
.endc
