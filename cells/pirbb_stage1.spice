* pirbb first stage

.subckt pirbb_stage1 vdd vss inp inn o1p o1n vcmfb ib_tail nbias

* input pair
xm1 o1p inp tail vss sg13_lv_nmos w=100u l=0.8u ng=25 $ gm/ID 18 at 125 uA, L 0.8 for stage-1 gain, 80 um2 for offset
xm2 o1n inn tail vss sg13_lv_nmos w=100u l=0.8u ng=25 $ matches xm1

* tail mirror
* The reference is cascoded at about 0.25 V so that it sees the tail's drain voltage.
xrshift ib_tail nbias vss rppd w=0.5u l=49u $ 25 kOhm, 0.25 V cascode shift at 10 uA
xm5c nbias ib_tail nref vss sg13_lv_nmos w=20u l=2u ng=4 $ reference cascode, copy of xm5d
xm5d nref nbias vss vss sg13_lv_nmos w=20u l=2u ng=4 $ 10 uA reference, 5 um fingers
xm5 tail nbias vss vss sg13_lv_nmos w=500u l=2u ng=100 $ 250 uA, weak inversion so it saturates near 0.12 V, 1000 um2 for the I-to-Q tail match

* fixed load bias
* A replica of the input pair sits on the leg, so the leg's drain follows the
* tail at every corner and the fixed loads take 3/4 of the tail.
xm1r pbias inp nleg vss sg13_lv_nmos w=4u l=0.8u ng=1 $ one input finger on each input, CM only
xm2r pbias inn nleg vss sg13_lv_nmos w=4u l=0.8u ng=1 $ matches xm1r
xm4b nleg nbias vss vss sg13_lv_nmos w=25u l=2u ng=5 $ 12.5 uA, 5 fingers of the reference
xm3d pbias pbias vdd vdd sg13_lv_pmos w=10u l=2u ng=2 $ two load fingers at 6.25 uA each

* loads
xm3p o1p pbias vdd vdd sg13_lv_pmos w=75u l=2u ng=15 $ fixed 3/4, 93.75 uA, 2 um for stage-1 gain at 18 dB
xm3n o1n pbias vdd vdd sg13_lv_pmos w=75u l=2u ng=15 $ matches xm3p
xm4p o1p vcmfb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 $ CMFB 1/4, 1.25 times the CMFB diode, short for a fast vcmfb
xm4n o1n vcmfb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 $ matches xm4p

.ends pirbb_stage1
