* pirbb nulling-resistor replica

.subckt pirbb_rzbias vdd vss vgz ib_rep vb ro sc

* replica stack
* M11 sets vb from the stack current, and the loop below trims that current
* until the output-stage replica balances at the output level, so vb is the o1 level.
xm11 vb vb vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 $ 8 output fingers, carries I6 times 8/60
xm10 vgz vgz vb w10 sg13_lv_pmos w=55u l=0.25u ng=11 $ copy of M8, its well forward-biased by its own VSG
xrw10 w10 vgz vss rppd w=0.5u l=20u b=7 $ 85 kOhm, as the wells of M8
xm9 vgz gs vss vss sg13_lv_nmos w=100u l=0.3u ng=20 $ 0.4 uA/um, low vdss at slow and cold
xm9d gs gs vss vss sg13_lv_nmos w=25u l=0.3u ng=5 $ a quarter of M9, VGS above vdss at fast and hot

* error amplifier
xmbd ib_rep ib_rep vss vss sg13_lv_nmos w=20u l=1u ng=5 $ 10 uA bias diode at 0.5 uA/um
xmt tail ib_rep vss vss sg13_lv_nmos w=0.4u l=1u ng=1 $ 0.2 uA tail, low gm for the loop pole
xma da ro tail vss sg13_lv_nmos w=2u l=1u ng=1 $ replica input, its offset reaches vb divided by the replica gain
xmb h sc tail vss sg13_lv_nmos w=2u l=1u ng=1 $ matches xma
xmla da da vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ mirror load
xmlb h da vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ matches xmla
xmh gs h vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 $ 10 uA into the sink diode, low VSG keeps h above the tail

* loop pole and zero
* The loop capacitor is split between vss and vdd, so h starts near mid-supply
* after the supply ramp and the slow amplifier has little left to slew.
xchl hz vss cap_cmim w=25.8u l=25.8u $ 1 pF, half the loop capacitor
xchh hz vdd cap_cmim w=25.8u l=25.8u $ matches xchl
xrz h hz vss rppd w=0.5u l=11u $ 5.7 kOhm, zero just above the crossover

.ends pirbb_rzbias
