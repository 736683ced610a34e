* ----------------------------------------------------------------------------
* integrator.sp   Type-B log-domain integrator with npn copies
* ----------------------------------------------------------------------------
* The kit draws one area for every npn13G2 instance, so matched devices are
* rows of separately drawn Nx = 1 units and never m= copies.

* ---- eight matched units --------------------------------------------------
.subckt npn_row8 c b e vss
* Nx = 1 units at 2.5 nA each dissipate about 3 nW, so self-heating is off
xu0 c b e vss npn13G2 Nx=1 selft=0
xu1 c b e vss npn13G2 Nx=1 selft=0
xu2 c b e vss npn13G2 Nx=1 selft=0
xu3 c b e vss npn13G2 Nx=1 selft=0
xu4 c b e vss npn13G2 Nx=1 selft=0
xu5 c b e vss npn13G2 Nx=1 selft=0
xu6 c b e vss npn13G2 Nx=1 selft=0
xu7 c b e vss npn13G2 Nx=1 selft=0
.ends npn_row8

* ---- 64 matched units -----------------------------------------------------
.subckt npn_array64 c b e vss
xr0 c b e vss npn_row8
xr1 c b e vss npn_row8
xr2 c b e vss npn_row8
xr3 c b e vss npn_row8
xr4 c b e vss npn_row8
xr5 c b e vss npn_row8
xr6 c b e vss npn_row8
xr7 c b e vss npn_row8
.ends npn_array64

* ---- 32 matched units -----------------------------------------------------
.subckt npn_array32 c b e vss
xr0 c b e vss npn_row8
xr1 c b e vss npn_row8
xr2 c b e vss npn_row8
xr3 c b e vss npn_row8
.ends npn_array32

* ---- pin copy, 16 units of Nx = 4 -----------------------------------------
.subckt npn_copy16 c b e vss
* same emitter area as 64 Nx = 1 units, 16 separate draws for 2.5 % sigma
xu0  c b e vss npn13G2 Nx=4 selft=0
xu1  c b e vss npn13G2 Nx=4 selft=0
xu2  c b e vss npn13G2 Nx=4 selft=0
xu3  c b e vss npn13G2 Nx=4 selft=0
xu4  c b e vss npn13G2 Nx=4 selft=0
xu5  c b e vss npn13G2 Nx=4 selft=0
xu6  c b e vss npn13G2 Nx=4 selft=0
xu7  c b e vss npn13G2 Nx=4 selft=0
xu8  c b e vss npn13G2 Nx=4 selft=0
xu9  c b e vss npn13G2 Nx=4 selft=0
xu10 c b e vss npn13G2 Nx=4 selft=0
xu11 c b e vss npn13G2 Nx=4 selft=0
xu12 c b e vss npn13G2 Nx=4 selft=0
xu13 c b e vss npn13G2 Nx=4 selft=0
xu14 c b e vss npn13G2 Nx=4 selft=0
xu15 c b e vss npn13G2 Nx=4 selft=0
.ends npn_copy16

* ---- integrator -----------------------------------------------------------
* x     input current sum, held at Vbe1 + Vbe2
* b     base line of Q1, biased by an IB sink
* c     capacitor node, base line of Q4, biased by an IB sink
* o     Q4 collector, to the lossless feedback mirror
* oc    Q4 copy of 64 units, for the next stage
* op    Q4 copy for a pin or the comparator
.subckt integrator x b c o oc op vcr vss
xq1 x   b vss vss npn_array64
xq2 vcr x b vss npn_array64
xq3 vcr x c vss npn_array32
xq4 o   c vss vss npn_array64
xq4c oc c vss vss npn_array64
xq4p op c vss vss npn_copy16

* 10 pF in four cap_cmim plates of 2.5 pF
xc0 c vss cap_cmim w=40.78u l=40.78u
xc1 c vss cap_cmim w=40.78u l=40.78u
xc2 c vss cap_cmim w=40.78u l=40.78u
xc3 c vss cap_cmim w=40.78u l=40.78u

* estimated wiring of the interleaved arrays
cwx x vss 30f
cwb b vss 20f
cwc c vss 40f
cwo o vss 15f
.ends integrator
