* ----------------------------------------------------------------------------
* gain_cell.sp   Damping gain k, highpass follower and npn copies
* ----------------------------------------------------------------------------
* k is the ratio of separately drawn emitter units sharing the capacitor line
* c1 with the 64 units of Q4 in integrator 1. The highpass copy has its own
* base line, so b1 carries only Q1 and Q2, as b2 does. The transfer into
* integrator 2 leaves c1 through a copy of its own, so the ratio errors of
* Q4 and of the feedback mirror m1a do not reach it.

* ---- nine damping units ---------------------------------------------------
.subckt gain_row9 c b e vss
xu0 c b e vss npn13G2 Nx=1 selft=0
xu1 c b e vss npn13G2 Nx=1 selft=0
xu2 c b e vss npn13G2 Nx=1 selft=0
xu3 c b e vss npn13G2 Nx=1 selft=0
xu4 c b e vss npn13G2 Nx=1 selft=0
xu5 c b e vss npn13G2 Nx=1 selft=0
xu6 c b e vss npn13G2 Nx=1 selft=0
xu7 c b e vss npn13G2 Nx=1 selft=0
xu8 c b e vss npn13G2 Nx=1 selft=0
.ends gain_row9

* ---- eight copy units -----------------------------------------------------
.subckt copy_row8 c b e vss
xu0 c b e vss npn13G2 Nx=1 selft=0
xu1 c b e vss npn13G2 Nx=1 selft=0
xu2 c b e vss npn13G2 Nx=1 selft=0
xu3 c b e vss npn13G2 Nx=1 selft=0
xu4 c b e vss npn13G2 Nx=1 selft=0
xu5 c b e vss npn13G2 Nx=1 selft=0
xu6 c b e vss npn13G2 Nx=1 selft=0
xu7 c b e vss npn13G2 Nx=1 selft=0
.ends copy_row8

* ---- four pin units -------------------------------------------------------
.subckt pin_row4 c b e vss
* Nx = 4 units, four unit areas each with less junction per area
xu0 c b e vss npn13G2 Nx=4 selft=0
xu1 c b e vss npn13G2 Nx=4 selft=0
xu2 c b e vss npn13G2 Nx=4 selft=0
xu3 c b e vss npn13G2 Nx=4 selft=0
.ends pin_row4

* ---- gain cell ------------------------------------------------------------
* c1      capacitor line of integrator 1
* c2      capacitor line of integrator 2
* x1      input sum of integrator 1
* bh      base line of the highpass copy
* d       damping copy k (2 IB + V) into x1
* hp      Q1 copy of integrator 1 for the highpass pin
* lpx     Q4 copy of integrator 2, the lowpass feedback into x1
* t       Q4 copy of integrator 1, the transfer into integrator 2
.subckt gain_cell c1 c2 x1 bh d hp lpx t vcr vss
* damping copy, 90 units against 64 for k = 1.406
xd0 d c1 vss vss gain_row9
xd1 d c1 vss vss gain_row9
xd2 d c1 vss vss gain_row9
xd3 d c1 vss vss gain_row9
xd4 d c1 vss vss gain_row9
xd5 d c1 vss vss gain_row9
xd6 d c1 vss vss gain_row9
xd7 d c1 vss vss gain_row9
xd8 d c1 vss vss gain_row9
xd9 d c1 vss vss gain_row9

* highpass copy of Q1, 16 Nx = 4 units, same area as Q1
xh0 hp bh vss vss pin_row4
xh1 hp bh vss vss pin_row4
xh2 hp bh vss vss pin_row4
xh3 hp bh vss vss pin_row4

* follower of the highpass line, 64 units at the density of Q2
xqh0 vcr x1 bh vss copy_row8
xqh1 vcr x1 bh vss copy_row8
xqh2 vcr x1 bh vss copy_row8
xqh3 vcr x1 bh vss copy_row8
xqh4 vcr x1 bh vss copy_row8
xqh5 vcr x1 bh vss copy_row8
xqh6 vcr x1 bh vss copy_row8
xqh7 vcr x1 bh vss copy_row8

* lowpass feedback copy, 64 units like Q4 of integrator 2
xl0 lpx c2 vss vss copy_row8
xl1 lpx c2 vss vss copy_row8
xl2 lpx c2 vss vss copy_row8
xl3 lpx c2 vss vss copy_row8
xl4 lpx c2 vss vss copy_row8
xl5 lpx c2 vss vss copy_row8
xl6 lpx c2 vss vss copy_row8
xl7 lpx c2 vss vss copy_row8

* transfer copy, 64 units like Q4 of integrator 1
xt0 t c1 vss vss copy_row8
xt1 t c1 vss vss copy_row8
xt2 t c1 vss vss copy_row8
xt3 t c1 vss vss copy_row8
xt4 t c1 vss vss copy_row8
xt5 t c1 vss vss copy_row8
xt6 t c1 vss vss copy_row8
xt7 t c1 vss vss copy_row8

* Q trim on c2. The lowpass path lags in the mirror lines, so the
* phase-read Q stands above 0.707 with equal capacitors. 2.5 pF more on c2
* lowers it by sqrt(C1/C2) and centres the mismatch run near 0.71.
xcq c2 vss cap_cmim w=41u l=41u
.ends gain_cell
