* ----------------------------------------------------------------------------
* gain_cell.sp   Damping gain k and npn copies of both integrators
* ----------------------------------------------------------------------------
* k is the ratio of separately drawn emitter units sharing the capacitor line
* c1 with the 64 units of Q4 in integrator 1.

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

* ---- four pin units -------------------------------------------------------
.subckt pin_row4 c b e vss
* Nx = 4 units, four unit areas each with less junction per area
xu0 c b e vss npn13G2 Nx=4 selft=0
xu1 c b e vss npn13G2 Nx=4 selft=0
xu2 c b e vss npn13G2 Nx=4 selft=0
xu3 c b e vss npn13G2 Nx=4 selft=0
.ends pin_row4

* ---- gain cell ------------------------------------------------------------
* c1, b1  capacitor and base lines of integrator 1
* c2      capacitor line of integrator 2
* d       damping copy k (2 IB + V) into x1
* bp      bandpass pin copy, same area as the damping copy
* hp      Q1 copy of integrator 1 for the highpass pin
* lpx     Q4 copy of integrator 2, the lowpass feedback into x1
.subckt gain_cell c1 b1 c2 d bp hp lpx vss
* damping copy, 90 units against 64 for k = 1.406 (Q = 0.711)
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

* bandpass pin copy, 22 Nx = 4 units and two Nx = 1 units for 90 unit areas
xp0 bp c1 vss vss pin_row4
xp1 bp c1 vss vss pin_row4
xp2 bp c1 vss vss pin_row4
xp3 bp c1 vss vss pin_row4
xp4 bp c1 vss vss pin_row4
xp5a bp c1 vss vss npn13G2 Nx=4 selft=0
xp5b bp c1 vss vss npn13G2 Nx=4 selft=0
xp5c bp c1 vss vss npn13G2 Nx=1 selft=0
xp5d bp c1 vss vss npn13G2 Nx=1 selft=0

* highpass copy of Q1, 16 Nx = 4 units, same area as Q1
xh0 hp b1 vss vss pin_row4
xh1 hp b1 vss vss pin_row4
xh2 hp b1 vss vss pin_row4
xh3 hp b1 vss vss pin_row4

* lowpass feedback copy, 64 units like Q4 of integrator 2
xl0 lpx c2 vss vss copy_row8
xl1 lpx c2 vss vss copy_row8
xl2 lpx c2 vss vss copy_row8
xl3 lpx c2 vss vss copy_row8
xl4 lpx c2 vss vss copy_row8
xl5 lpx c2 vss vss copy_row8
xl6 lpx c2 vss vss copy_row8
xl7 lpx c2 vss vss copy_row8

* c2 balance: 116 more units sit on c1 than on c2, about 0.39 pF of
* junction, and without this plate Q reads 2 % high
xcbal c2 vss cap_cmim w=16.1u l=16.1u
.ends gain_cell
