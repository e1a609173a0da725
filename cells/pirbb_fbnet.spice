* pirbb feedback network

.subckt pirbb_fbnet inp inn sump sumn outp outn gsel vdd vss

* input resistors
xrinp inp ip vss rppd w=2.8u l=10.5u $ one 1 kOhm unit, twice the old area for I-to-Q gain match
xrinn inn in vss rppd w=2.8u l=10.5u $ one 1 kOhm unit, twice the old area for I-to-Q gain match

* input switches, always on
xsinp sump vss ip sump sg13_lv_pmos w=128u l=0.13u ng=32 $ 100 Ohm at ss_cold, well on the summing node for no body effect
xsinn sumn vss in sumn sg13_lv_pmos w=128u l=0.13u ng=32 $ matches xsinp

* feedback strings
xrf1p outp fp1 vss rppd w=2.8u l=10.68u $ unit, 1.7 percent longer body centres the gain
xrf2p fp1 fp2 vss rppd w=2.8u l=10.68u $ unit, 1.7 percent longer body centres the gain
xrf3p fp2 fp3 vss rppd w=2.8u l=10.68u $ unit, 1.7 percent longer body centres the gain
xrf4p fp3 f4p vss rppd w=2.8u l=10.68u $ unit, 1.7 percent longer body centres the gain
xrf5p f4p fp5 vss rppd w=2.8u l=10.68u $ unit, 1.7 percent longer body centres the gain
xrf6p fp5 fp6 vss rppd w=2.8u l=10.68u $ unit, 1.7 percent longer body centres the gain
xrf7p fp6 fp7 vss rppd w=2.8u l=10.68u $ unit, 1.7 percent longer body centres the gain
xrf8p fp7 f8p vss rppd w=2.8u l=10.68u $ unit, 1.7 percent longer body centres the gain
xrf1n outn fn1 vss rppd w=2.8u l=10.68u $ unit, 1.7 percent longer body centres the gain
xrf2n fn1 fn2 vss rppd w=2.8u l=10.68u $ unit, 1.7 percent longer body centres the gain
xrf3n fn2 fn3 vss rppd w=2.8u l=10.68u $ unit, 1.7 percent longer body centres the gain
xrf4n fn3 f4n vss rppd w=2.8u l=10.68u $ unit, 1.7 percent longer body centres the gain
xrf5n f4n fn5 vss rppd w=2.8u l=10.68u $ unit, 1.7 percent longer body centres the gain
xrf6n fn5 fn6 vss rppd w=2.8u l=10.68u $ unit, 1.7 percent longer body centres the gain
xrf7n fn6 fn7 vss rppd w=2.8u l=10.68u $ unit, 1.7 percent longer body centres the gain
xrf8n fn7 f8n vss rppd w=2.8u l=10.68u $ unit, 1.7 percent longer body centres the gain

* gain switches
xs4p sump g4 f4p sump sg13_lv_pmos w=32u l=0.13u ng=8 $ a quarter of xsinp for four times its resistance
xs4n sumn g4 f4n sumn sg13_lv_pmos w=32u l=0.13u ng=8 $ matches xs4p
xs8p sump g8 f8p sump sg13_lv_pmos w=16u l=0.13u ng=4 $ an eighth of xsinp
xs8n sumn g8 f8n sumn sg13_lv_pmos w=16u l=0.13u ng=4 $ matches xs8p

* gsel buffer
xi1p a gsel vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ long, limits the current at a gsel of 0.3 or 0.7 vdd
xi1n a gsel vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ matches xi1p
xi2p b a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ restores the rails
xi2n b a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ balanced with xi2p

* skewed switch drivers
* A strong pull-down turns a switch on at once, a weak pull-up turns it off
* over several ns, so the incoming switch conducts before the outgoing one opens.
xd4p g4 a vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 $ weak, turn-off of S4
xd4n g4 a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ strong, turn-on of S4
xd8p g8 b vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 $ weak, turn-off of S8
xd8n g8 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ strong, turn-on of S8

.ends pirbb_fbnet
