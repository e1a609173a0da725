* pirbb second stage

.subckt pirbb_stage2 vdd vss o1p o1n outp outn vgz ib_out

* common-source devices
xm6p outp o1p vdd vdd sg13_lv_pmos w=300u l=0.3u ng=60 $ 300 uA at gm/ID 17, gm6 5 mS, 5 um fingers copied by the replica
xm6n outn o1n vdd vdd sg13_lv_pmos w=300u l=0.3u ng=60 $ matches xm6p

* sinks
xm7d ib_out ib_out vss vss sg13_lv_nmos w=4u l=1u ng=1 $ 10 uA reference finger, long for output resistance
xm7p outp ib_out vss vss sg13_lv_nmos w=120u l=1u ng=30 $ 300 uA, 30 reference fingers
xm7n outn ib_out vss vss sg13_lv_nmos w=120u l=1u ng=30 $ matches xm7p

* nulling resistors
xm8p zp vgz o1p o1p sg13_lv_pmos w=80u l=0.3u ng=16 $ triode, 16 replica fingers put the zero on the output pole
xm8n zn vgz o1n o1n sg13_lv_pmos w=80u l=0.3u ng=16 $ matches xm8p

* Miller capacitors
xccp outp zp cap_cmim w=25.8u l=25.8u $ 1 pF, top plate on the output
xccn outn zn cap_cmim w=25.8u l=25.8u $ matches xccp

.ends pirbb_stage2
