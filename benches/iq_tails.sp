* pirbb_iq tail currents on the schematic leaves

* Both channels are wired here from the core's leaves rather than through
* pirbb_iq, so that the tail devices keep the names that the probes read.
.include ../cells/pirbb_bias.spice
.include ../cells/pirbb_stage1.spice
.include ../cells/pirbb_stage2.spice
.include ../cells/pirbb_rzbias.spice
.include ../cells/pirbb_cmfb.spice
.include ../cells/pirbb_fbnet.spice

vdd vdd 0 {vdd}
iref_i vdd iref_i {iref}
iref_q vdd iref_q {iref}
vcm vcm 0 {vcm_ref}
.include gsel.inc

* quiet sources, 50 Ohm per side
vs s 0 {vcm_ref}
rsp_i s inp_i {rsrc}
rsn_i s inn_i {rsrc}
rsp_q s inp_q {rsrc}
rsn_q s inn_q {rsrc}

* I channel
xbias_i vdd 0 iref_i ib_tail_i ib_out ib_rep_i ib_cm_i pirbb_bias
xs1_i vdd 0 sumn_i sump_i o1p_i o1n_i vcmfb_i ib_tail_i nbias pirbb_stage1
xs2_i vdd 0 o1p_i o1n_i outp_i outn_i vgz_i ib_out vb_i ro_i sc_i pirbb_stage2
xrz_i vdd 0 vgz_i ib_rep_i vb_i ro_i sc_i pirbb_rzbias
xcmfb_i vdd 0 outp_i outn_i vcm vcmfb_i ib_cm_i pirbb_cmfb
xfb_i inp_i inn_i sump_i sumn_i outp_i outn_i gsel vdd 0 pirbb_fbnet
clp_i outp_i 0 {cload}
cln_i outn_i 0 {cload}

* Q channel, nbias and ib_out joined with I's
xbias_q vdd 0 iref_q ib_tail_q ib_out ib_rep_q ib_cm_q pirbb_bias
xs1_q vdd 0 sumn_q sump_q o1p_q o1n_q vcmfb_q ib_tail_q nbias pirbb_stage1
xs2_q vdd 0 o1p_q o1n_q outp_q outn_q vgz_q ib_out vb_q ro_q sc_q pirbb_stage2
xrz_q vdd 0 vgz_q ib_rep_q vb_q ro_q sc_q pirbb_rzbias
xcmfb_q vdd 0 outp_q outn_q vcm vcmfb_q ib_cm_q pirbb_cmfb
xfb_q inp_q inn_q sump_q sumn_q outp_q outn_q gsel vdd 0 pirbb_fbnet
clp_q outp_q 0 {cload}
cln_q outn_q 0 {cload}

.control
set num_threads=1
op

* compare the tails and the output sinks
let tail_i_ua = @n.xs1_i.xm5.nsg13_lv_nmos[ids] * 1e6
let tail_q_ua = @n.xs1_q.xm5.nsg13_lv_nmos[ids] * 1e6
let tail_diff_pct = 200 * (tail_q_ua - tail_i_ua) / (tail_q_ua + tail_i_ua)
let sink_i_ua = @n.xs2_i.xm7p.nsg13_lv_nmos[ids] * 1e6
let sink_q_ua = @n.xs2_q.xm7p.nsg13_lv_nmos[ids] * 1e6
let sink_diff_pct = 200 * (sink_q_ua - sink_i_ua) / (sink_q_ua + sink_i_ua)
print tail_i_ua tail_q_ua tail_diff_pct
print sink_i_ua sink_q_ua sink_diff_pct
.endc
