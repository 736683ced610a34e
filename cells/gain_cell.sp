* ----------------------------------------------------------------------------
* gain_cell.sp   Damping gain k from integrator 1 capacitor node
* ----------------------------------------------------------------------------
* k is the ratio of separately drawn emitter units sharing the base line c
* with the 64 units of Q4 in integrator 1.

* ---- nine matched units ---------------------------------------------------
.subckt gain_row9 c b e vss
* Nx = 1 units at 3.5 nA each, self-heating negligible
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

* ---- gain cell ------------------------------------------------------------
* c     capacitor node of integrator 1
* d     damping copy into x of integrator 1
* bp    bandpass pin copy, k (IB + V)
* b     base line of Q1 in integrator 1
* hp    Q1 copy for the highpass pin
.subckt gain_cell c b d bp hp vss
* damping copy, 101 units, k = 1.58. About 10 % of the damping is lost to
* the poles at x and b, net of the loss that base currents add, so Q comes
* out near 0.72 rather than 0.63.
xd0 d c vss vss gain_row9
xd1 d c vss vss gain_row9
xd2 d c vss vss gain_row9
xd3 d c vss vss gain_row9
xd4 d c vss vss gain_row9
xd5 d c vss vss gain_row9
xd6 d c vss vss gain_row9
xd7 d c vss vss gain_row9
xd8 d c vss vss gain_row9
xd9 d c vss vss gain_row9
xd10 d c vss vss gain_row9
xds0 d c vss vss npn13G2 Nx=1 selft=0
xds1 d c vss vss npn13G2 Nx=1 selft=0

* pin copy, 22 Nx = 4 units and two Nx = 1 units for the same 90 unit areas
xp0  bp c vss vss npn13G2 Nx=4 selft=0
xp1  bp c vss vss npn13G2 Nx=4 selft=0
xp2  bp c vss vss npn13G2 Nx=4 selft=0
xp3  bp c vss vss npn13G2 Nx=4 selft=0
xp4  bp c vss vss npn13G2 Nx=4 selft=0
xp5  bp c vss vss npn13G2 Nx=4 selft=0
xp6  bp c vss vss npn13G2 Nx=4 selft=0
xp7  bp c vss vss npn13G2 Nx=4 selft=0
xp8  bp c vss vss npn13G2 Nx=4 selft=0
xp9  bp c vss vss npn13G2 Nx=4 selft=0
xp10 bp c vss vss npn13G2 Nx=4 selft=0
xp11 bp c vss vss npn13G2 Nx=4 selft=0
xp12 bp c vss vss npn13G2 Nx=4 selft=0
xp13 bp c vss vss npn13G2 Nx=4 selft=0
xp14 bp c vss vss npn13G2 Nx=4 selft=0
xp15 bp c vss vss npn13G2 Nx=4 selft=0
xp16 bp c vss vss npn13G2 Nx=4 selft=0
xp17 bp c vss vss npn13G2 Nx=4 selft=0
xp18 bp c vss vss npn13G2 Nx=4 selft=0
xp19 bp c vss vss npn13G2 Nx=4 selft=0
xp20 bp c vss vss npn13G2 Nx=4 selft=0
xp21 bp c vss vss npn13G2 Nx=4 selft=0
xp22 bp c vss vss npn13G2 Nx=1 selft=0
xp23 bp c vss vss npn13G2 Nx=1 selft=0

* highpass copy of Q1, 16 Nx = 4 units, same area as Q1
xh0  hp b vss vss npn13G2 Nx=4 selft=0
xh1  hp b vss vss npn13G2 Nx=4 selft=0
xh2  hp b vss vss npn13G2 Nx=4 selft=0
xh3  hp b vss vss npn13G2 Nx=4 selft=0
xh4  hp b vss vss npn13G2 Nx=4 selft=0
xh5  hp b vss vss npn13G2 Nx=4 selft=0
xh6  hp b vss vss npn13G2 Nx=4 selft=0
xh7  hp b vss vss npn13G2 Nx=4 selft=0
xh8  hp b vss vss npn13G2 Nx=4 selft=0
xh9  hp b vss vss npn13G2 Nx=4 selft=0
xh10 hp b vss vss npn13G2 Nx=4 selft=0
xh11 hp b vss vss npn13G2 Nx=4 selft=0
xh12 hp b vss vss npn13G2 Nx=4 selft=0
xh13 hp b vss vss npn13G2 Nx=4 selft=0
xh14 hp b vss vss npn13G2 Nx=4 selft=0
xh15 hp b vss vss npn13G2 Nx=4 selft=0

* estimated wiring of the three arrays
cwd  d  vss 20f
cwbp bp vss 10f
.ends gain_cell
