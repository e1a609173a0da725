* pirbb common-mode feedback

.subckt pirbb_cmfb vdd vss outp outn vcm vcmfb ib_cm

* output sense
xrsp outp sense vss rppd w=0.5u l=41u b=7 $ about 170 kOhm, light load beside the 9 kOhm feedback network at 18 dB
xrsn outn sense vss rppd w=0.5u l=41u b=7 $ matches xrsp
xcsp outp sense cap_cmim w=7u l=7u $ 75 fF, holds the sense gain near 0.8 above the resistor corner
xcsn outn sense cap_cmim w=7u l=7u $ matches xcsp

* tail mirror
* The reference diode sits under a copy of the pair device on vcm, so its drain
* follows the tail drains and the mirror stays within 5 percent at every corner.
* Until vcm is up, ib_cm rises to the bias compliance and the tails run at
* several hundred uA. They recover within 100 ns of vcm arriving.
xm6 ib_cm vcm nref vss sg13_lv_nmos w=4u l=0.5u ng=1 $ pair density, holds the diode drain at the pair source level
xm5d nref ib_cm vss vss sg13_lv_nmos w=8u l=2u ng=2 $ 10 uA from the bias block, 4 um fingers
xm5p srcp ib_cm vss vss sg13_lv_nmos w=24u l=2u ng=6 $ 30 uA, half of the split tail, balances the error pair against the stage-1 tail
xm5n srcn ib_cm vss vss sg13_lv_nmos w=24u l=2u ng=6 $ matches xm5p

* error pair
* The tail is split so that the degeneration resistor carries no DC current and costs no headroom.
xm1 vcmfb sense srcp vss sg13_lv_nmos w=10u l=0.5u ng=2 $ gm/ID 14 to 20, low VGS keeps the tail saturated
xm2 dref vcm srcn vss sg13_lv_nmos w=10u l=0.5u ng=2 $ matches xm1
xrdeg srcp srcn vss rppd w=1u l=9u b=0 $ about 2.4 kOhm, holds the CM gain at 0.13 to 0.19 mS per load
xm3 vcmfb vcmfb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 $ diode, the stage-1 CMFB loads are 1.25 times its size
xm4 dref dref vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 $ matches xm3

.ends pirbb_cmfb
