* ----------------------------------------------------------------------------
* integrator.sp   Type-B log-domain integrator
* ----------------------------------------------------------------------------
* The kit draws one area for every npn13G2 instance, so matched devices are
* rows of separately drawn Nx = 1 units and never m= copies.
*
* Base currents cancel when the two followers run at equal density and carry
* base lines in the ratio of their areas. Q3 has twice the area of Q2, and the
* capacitor line of either integrator carries twice the unit area of its base
* line (244 against 128 in integrator 1, 128 against 64 in integrator 2), so
* the loss does not move with beta.

* ---- eight matched units --------------------------------------------------
.subckt npn_row8 c b e vss
* Nx = 1 units at 2.5 to 5 nA each dissipate a few nW, so self-heating is off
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

* ---- integrator -----------------------------------------------------------
* x     input current sum, held at Vbe1 + Vbe2
* b     base line of Q1, biased by an IB sink
* c     capacitor node, base line of Q4, biased by an IB sink
* o     Q4 collector, to the lossless feedback mirror
.subckt integrator x b c o vcr vss
* Q1 and Q4 at 2 IB, 64 units for 1.25 % area sigma
xq1 x   b vss vss npn_array64
xq4 o   c vss vss npn_array64
* followers at equal density, Q3 at twice the area and current of Q2
xq2 vcr x b vss npn_array32
xq3 vcr x c vss npn_array64

* 10 pF in four cap_cmim plates of 2.5 pF
xc0 c vss cap_cmim w=40.78u l=40.78u
xc1 c vss cap_cmim w=40.78u l=40.78u
xc2 c vss cap_cmim w=40.78u l=40.78u
xc3 c vss cap_cmim w=40.78u l=40.78u

* Lead from x to b. With the followers at the base lines' share of the
* current, the b pole sits near 16 f0 and the highpass pin peaked 1.2 dB
* at 1 MHz. The plate lets b follow x above the b pole.
xcxb b x cap_cmim w=11.55u l=11.55u
.ends integrator
