* pirbb_iq driven alike on both channels

.include ../cells/pirbb_iq.spice
.param iref_q_scale=1

vdd vdd 0 {vdd}
iref_i vdd iref_i {iref}
iref_q vdd iref_q {iref * iref_q_scale}
vcm vcm 0 {vcm_ref}
.include gsel.inc

* sources, 50 Ohm per side
vsp_i sp_i 0 dc {vcm_ref} ac 0.5
vsn_i sn_i 0 dc {vcm_ref} ac 0.5 180
rsp_i sp_i inp_i {rsrc}
rsn_i sn_i inn_i {rsrc}
vsp_q sp_q 0 dc {vcm_ref} ac 0.5
vsn_q sn_q 0 dc {vcm_ref} ac 0.5 180
rsp_q sp_q inp_q {rsrc}
rsn_q sn_q inn_q {rsrc}

xdut vdd 0 inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q iref_i iref_q vcm gsel pirbb_iq
clp_i outp_i 0 {cload}
cln_i outn_i 0 {cload}
clp_q outp_q 0 {cload}
cln_q outn_q 0 {cload}
