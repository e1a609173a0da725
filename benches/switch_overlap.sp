* pirbb switch overlap at gsel edges

.include ../cells/pirbb_fbnet.spice
.param fast=1n slow=100n

vdd vdd 0 {vdd}

* every other pin at the common mode, as in the closed loop
vsump sump 0 {vcm_ref}
vsumn sumn 0 {vcm_ref}
vinp inp 0 {vcm_ref}
vinn inn 0 {vcm_ref}
voutp outp 0 {vcm_ref}
voutn outn 0 {vcm_ref}

* up and down with a fast edge, then with a slow one, 300 ns apart
vgsel gsel_source 0 pwl(0 0 100n 0 {100n + fast} {vdd} 400n {vdd} {400n + fast} 0
+ 700n 0 {700n + slow} {vdd} 1000n {vdd} {1000n + slow} 0)
rgsel gsel_source gsel {rsrc}

xdut inp inn sump sumn outp outn gsel vdd 0 pirbb_fbnet

.control
save gsel xdut.g4 xdut.g8
tran 0.05n 1.3u
linearize v(gsel) v(xdut.g4) v(xdut.g8)
let select = v(gsel)
let gate4 = v(xdut.g4)
let gate8 = v(xdut.g8)
wrdata switch_overlap.txt select gate4 gate8
.endc
