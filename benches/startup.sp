* startup bench: fast and slow supply ramps to settled outputs, 100 kHz setting

.param ibset=162n bit4=1 bit3=0 bit2=0 bit1=0 bit0=0 vload=1.2
.include fixture.inc
.param vfrom=0
.include ../cells/biquad.sp

isig     0 iin dc 0
vtestsrc ntest 0 0
vcompsrc ncomp 0 0

* KLU factors the extracted core's matrix in a third of the time of the
* default solver, with the same time steps
.option klu

* quiescent outputs with the supplies at their final value, then supply
* ramps of 10 us (the row), 0.1 us and 200 us, each followed by at least
* 300 us of settling
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam vfrom = 1
reset
op
wrdata startup_op i(vldlp) i(vldbp) i(vldhp)
destroy all
alterparam vfrom = 0
foreach ramp 10u 0.1u 200u
  alterparam tramp = $ramp
  reset
  tran 0.1u 520u 0 0.2u
  wrdata startup_$ramp i(vldlp) i(vldbp) i(vldhp)
  destroy all
end
.endc
