* ----------------------------------------------------------------------------
* integrator.sp   Type-B log-domain integrator
* ----------------------------------------------------------------------------
* The kit draws one area for every npn13G2 instance, so matched devices are
* rows of separately drawn Nx = 1 units and never m= copies.
*
* Base currents cancel when the two followers run at equal density and
* carry base lines in the ratio of their currents. The base line carries
* 2 IB of collector current and Q2 runs at 0.6 IB, the capacitor line of
* integrator 2 carries 4 IB and Q3 runs at 1.2 IB. The capacitor line of
* integrator 1 carries 4.8 IB, which leaves a loss near 0.7/beta.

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

* ---- 72 matched units -----------------------------------------------------
.subckt npn_array72 c b e vss
xr0 c b e vss npn_row8
xr1 c b e vss npn_row8
xr2 c b e vss npn_row8
xr3 c b e vss npn_row8
xr4 c b e vss npn_row8
xr5 c b e vss npn_row8
xr6 c b e vss npn_row8
xr7 c b e vss npn_row8
xr8 c b e vss npn_row8
.ends npn_array72

* ---- 36 matched units -----------------------------------------------------
.subckt npn_array36 c b e vss
xr0 c b e vss npn_row8
xr1 c b e vss npn_row8
xr2 c b e vss npn_row8
xr3 c b e vss npn_row8
xu0 c b e vss npn13G2 Nx=1 selft=0
xu1 c b e vss npn13G2 Nx=1 selft=0
xu2 c b e vss npn13G2 Nx=1 selft=0
xu3 c b e vss npn13G2 Nx=1 selft=0
.ends npn_array36

* ---- integrator -----------------------------------------------------------
* x     input current sum, held at Vbe1 + Vbe2
* b     base line of Q1, biased by a sink at the density of Q3
* c     capacitor node, base line of Q4, biased by a 1.2 IB sink
* o     Q4 collector, to the lossless feedback mirror
.subckt integrator x b c o vcr vss
* Q1 and Q4 at 2 IB, 64 units for 1.25 % area sigma
xq1 x   b vss vss npn_array64
xq4 o   c vss vss npn_array64
* followers at equal density, 0.6 IB in Q2 and 1.2 IB in Q3
xq2 vcr x b vss npn_array36
xq3 vcr x c vss npn_array72

* 10 pF in four cap_cmim plates of 2.5 pF
xc0 c vss cap_cmim w=40.78u l=40.78u
xc1 c vss cap_cmim w=40.78u l=40.78u
xc2 c vss cap_cmim w=40.78u l=40.78u
xc3 c vss cap_cmim w=40.78u l=40.78u

* Lead from x to b, so that b follows x above the pole of the base line.
* Without it the lowpass pin stood 0.8 dB further above the second-order
* response at 10 f0 (schematic, tt).
xcxb b x cap_cmim w=11.55u l=11.55u
.ends integrator
