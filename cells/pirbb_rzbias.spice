* pirbb nulling-resistor replica

.subckt pirbb_rzbias vdd vss vgz ib_rep

* replica of the output device
xm11 vb vb vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2 $ 2 of the 60 output fingers at 10 uA, so vb sits at the o1 level

* replica of the nulling resistor
xm10 vgz vgz vb vb sg13_lv_pmos w=5u l=0.3u ng=1 $ one nulling-resistor finger, own well on its source

* sink
xm9d ib_rep ib_rep vss vss sg13_lv_nmos w=20u l=1u ng=4 $ 10 uA reference, weak inversion
xm9 vgz ib_rep vss vss sg13_lv_nmos w=20u l=1u ng=4 $ 10 uA, weak inversion for the least vdss

.ends pirbb_rzbias
