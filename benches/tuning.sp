* tuning bench: bandpass centre against IB from the 1 kHz to the 1 MHz setting

.param ibset=162n bit4=1 bit3=0 bit2=0 bit1=0 bit0=0 vload=1.2
.include fixture.inc
.include ../cells/biquad.sp

isig     0 iin dc 0 ac 1
vtestsrc ntest 0 0
vcompsrc ncomp 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach setting 1.62n 16.2n 32.4n 81n 162n 324n 810n 1.62u
  alterparam ibset = $setting
  reset
  op
  ac dec 60 10 30meg
  wrdata tuning_$setting i(vldbp) i(vldlp) i(vldhp)
  destroy all
end

* trim step at the 1 MHz setting, codes 16 and 31 on a fine grid
alterparam ibset = 1.62u
reset
op
ac dec 400 300k 3meg
wrdata tuning_fine_code16 i(vldbp)
destroy all
alterparam bit3 = 1
alterparam bit2 = 1
alterparam bit1 = 1
alterparam bit0 = 1
reset
op
ac dec 400 300k 3meg
wrdata tuning_fine_code31 i(vldbp)
destroy all
.endc
