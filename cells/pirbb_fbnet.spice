* pirbb feedback network

.subckt pirbb_fbnet inp inn sump sumn outp outn vss

* input resistors
xrinp inp sump vss rppd w=2u l=7.5u $ one 1 kOhm unit
xrinn inn sumn vss rppd w=2u l=7.5u $ one 1 kOhm unit

* feedback resistors, four units each
xrf1p sump fp1 vss rppd w=2u l=7.5u $ unit
xrf2p fp1 fp2 vss rppd w=2u l=7.5u $ unit
xrf3p fp2 fp3 vss rppd w=2u l=7.5u $ unit
xrf4p fp3 outp vss rppd w=2u l=7.5u $ unit
xrf1n sumn fn1 vss rppd w=2u l=7.5u $ unit
xrf2n fn1 fn2 vss rppd w=2u l=7.5u $ unit
xrf3n fn2 fn3 vss rppd w=2u l=7.5u $ unit
xrf4n fn3 outn vss rppd w=2u l=7.5u $ unit

* wire loads
xcw1 sump vss cparasitic c=10f
xcw2 sumn vss cparasitic c=10f

.ends pirbb_fbnet
