* pirbb_iq channel match

.include iq_rig.inc

.control
set num_threads=1
set wr_singlescale

* record the gain setting that gsel selects, from the sources' own values
let setting = @vgsel[dc] / @vdd[dc]
wrdata iq_setting.txt setting

* write both responses from 1 to 25 MHz in 1 MHz steps
ac lin 25 1meg 25meg
let h_i = (v(outp_i) - v(outn_i)) / (v(inp_i) - v(inn_i))
let h_q = (v(outp_q) - v(outn_q)) / (v(inp_q) - v(inn_q))
wrdata iq_response.txt h_i h_q
.endc
