* stability bench: local loops at x, damping path and in-loop node phase

.param ibset=162n bit4=1 bit3=0 bit2=0 bit1=0 bit0=0 vload=1.2
.include fixture.inc
.include ../cells/biquad.sp

* AC current into x of integrator 1 (the input pin) or of integrator 2
isig     0 iin dc 0 ac 1
ix2      0 xdut.x2 dc 0 ac 0
vtestsrc ntest 0 0
vcompsrc ncomp 0 0

* Holding capacitors. In the loop sweeps both capacitor lines are held still
* in AC by 1 F, which leaves only the loop Q1-Q2 at each x node. They have
* no value during the filter sweep.
chold1 xdut.c1 0 1e-30
chold2 xdut.c2 0 1e-30

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach setting 16.2n 162n 1.62u
  alterparam ibset = $setting
  reset

  * filter sweep
  alter chold1 c = 1e-30
  alter chold2 c = 1e-30
  alter isig ac = 1
  alter ix2 ac = 0
  ac dec 40 100 1g
  wrdata stab_$setting i(vldbp) v(xdut.c1) v(xdut.c2) v(xdut.xmir.m1a) v(xdut.xmir.m1t) v(xdut.xmir.m2) v(xdut.lpx) v(xdut.d)
  destroy all

  * loop at x1, both capacitor lines held
  alter chold1 c = 1
  alter chold2 c = 1
  ac dec 40 100 1g
  wrdata loop1_$setting v(xdut.b1)
  destroy all

  * loop at x2
  alter isig ac = 0
  alter ix2 ac = 1
  ac dec 40 100 1g
  wrdata loop2_$setting v(xdut.b2)
  destroy all
end
.endc
