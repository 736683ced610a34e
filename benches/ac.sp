* ac bench: bandpass centre and lowpass Q at the 100 kHz setting

.param ibset=162n bit4=1 bit3=0 bit2=0 bit1=0 bit0=0 vload=1.2
.include fixture.inc
.include ../cells/biquad.sp

isig     0 iin dc 0 ac 1
vtestsrc ntest 0 0
vcompsrc ncomp 0 0

.control
set num_threads=1
op
ac dec 100 1k 10meg
set wr_singlescale
set wr_vecnames
wrdata ac.txt i(vldlp) i(vldbp) i(vldhp)
.endc
