* ac bench: bandpass centre, lowpass Q and integrator loss, 100 kHz setting

.param ibset=162n bit4=1 bit3=0 bit2=0 bit1=0 bit0=0 vload=1.2
.include fixture.inc
.include ../cells/biquad.sp

isig     0 iin dc 0 ac 1
vtestsrc ntest 0 0
vcompsrc ncomp 0 0

* Loss probe. A large capacitor on c2 holds the lowpass state still in AC,
* which opens the outer loop, so the bandpass gain at 1 Hz is k/(k + loss1).
* It has no value during the filter sweep.
cprobe xdut.c2 0 1e-30

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 100 1 10meg
wrdata ac.txt i(vldlp) i(vldbp) i(vldhp)
destroy all
alter cprobe c = 1
ac dec 1 1 10
wrdata ac_open.txt i(vldbp)
.endc
