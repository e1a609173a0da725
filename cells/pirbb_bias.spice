* pirbb bias distribution

.subckt pirbb_bias vdd vss iref ib_tail ib_out ib_rep ib_cm

* nmos reference stack
* A plain stacked diode is used here rather than a wide-swing cascode, because the low
* nmos threshold at fast and hot leaves the reference cascode in triode and skews mn3.
xmn1 vbn vbn vss vss sg13_lv_nmos w=80u l=2u ng=16 $ weak inversion, low vbn leaves mn4 headroom
xmn2 iref iref vbn vss sg13_lv_nmos w=40u l=2u ng=8 $ diode cascode, long for little dibl

* nmos leg into the pmos reference
xmn3 nconv vbn vss vss sg13_lv_nmos w=80u l=2u ng=16 $ copy of mn1
xmn4 vbpc iref nconv vss sg13_lv_nmos w=40u l=2u ng=8 $ copy of mn2

* pmos reference diode
xmp1 pref vbp vdd vdd sg13_lv_pmos w=96u l=1u ng=16 $ low density keeps vdss near its floor
xmp2 vbp vbpc pref vdd sg13_lv_pmos w=96u l=0.5u ng=16 $ short cascode, low vdss
xrp vbp vbpc vss rppd w=0.5u l=36u b=0 $ 18.6 kohm drop puts mp1 just above vdss

* output legs
xmp3 ptail vbp vdd vdd sg13_lv_pmos w=96u l=1u ng=16 $ copy of mp1
xmp4 ib_tail vbpc ptail vdd sg13_lv_pmos w=96u l=0.5u ng=16 $ copy of mp2
xmp5 pout vbp vdd vdd sg13_lv_pmos w=96u l=1u ng=16 $ copy of mp1
xmp6 ib_out vbpc pout vdd sg13_lv_pmos w=96u l=0.5u ng=16 $ copy of mp2
xmp7 prep vbp vdd vdd sg13_lv_pmos w=96u l=1u ng=16 $ copy of mp1
xmp8 ib_rep vbpc prep vdd sg13_lv_pmos w=96u l=0.5u ng=16 $ copy of mp2
xmp9 pcm vbp vdd vdd sg13_lv_pmos w=96u l=1u ng=16 $ copy of mp1
xmp10 ib_cm vbpc pcm vdd sg13_lv_pmos w=96u l=0.5u ng=16 $ copy of mp2

.ends pirbb_bias
