* pirbb second stage

.subckt pirbb_stage2 vdd vss o1p o1n outp outn vgz ib_out vb ro sc

* common-source devices
xm6p outp o1p vdd vdd sg13_lv_pmos w=300u l=0.3u ng=60 $ 300 uA at gm/ID 17, gm6 5 mS, 5 um fingers copied by the replica
xm6n outn o1n vdd vdd sg13_lv_pmos w=300u l=0.3u ng=60 $ matches xm6p

* sinks
xm7d ib_out ib_out vss vss sg13_lv_nmos w=4u l=3u ng=1 $ 10 uA reference finger, 3 um like the sinks
xm7p outp ib_out vss vss sg13_lv_nmos w=120u l=3u ng=30 $ 300 uA, 3 um halves gds for the 18 dB loop gain, width kept for CL
xm7n outn ib_out vss vss sg13_lv_nmos w=120u l=3u ng=30 $ matches xm7p

* nulling resistors
* Each well is fed from vgz through its own resistor, so M8 sees the forward
* bias of M10 and an overloaded side cannot pull the other well with it.
xm8p zp vgz o1p w8p sg13_lv_pmos w=140u l=0.25u ng=28 $ triode, most fingers that keep the gate under Cc/4 with the replica at M10's density
xm8n zn vgz o1n w8n sg13_lv_pmos w=140u l=0.25u ng=28 $ matches xm8p
xrwp w8p vgz vss rppd w=0.5u l=20u b=7 $ 85 kOhm, the junction current at 85 C drops a few mV
xrwn w8n vgz vss rppd w=0.5u l=20u b=7 $ matches xrwp

* output-stage replica
* ro balances at the output level only when vb equals the o1 level.
xm6r ro vb vdd vdd sg13_lv_pmos w=80u l=0.3u ng=16 $ 16 output fingers at the output density, sized for matching
xm7r ro ib_out vss vss sg13_lv_nmos w=32u l=3u ng=8 $ 8 sink fingers, the 60:30 ratio of the output stage

* output common-mode sense
xrcmp outp sc vss rppd w=0.5u l=20u b=7 $ 85 kOhm, light beside the feedback network
xrcmn outn sc vss rppd w=0.5u l=20u b=7 $ matches xrcmp

* Miller capacitors
xccp outp zp cap_cmim w=25.8u l=25.8u $ 1 pF, top plate on the output
xccn outn zn cap_cmim w=25.8u l=25.8u $ matches xccp

.ends pirbb_stage2
