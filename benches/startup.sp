* startup bench: supply ramp to settled outputs at the 100 kHz setting

.param ibset=162n bit4=1 bit3=0 bit2=0 bit1=0 bit0=0 vload=1.2
.include fixture.inc
.param vfrom=0
.include ../cells/biquad.sp

isig     0 iin dc 0
vtestsrc ntest 0 0
vcompsrc ncomp 0 0

.control
set num_threads=1
tran 0.1u 400u 0 0.2u
set wr_singlescale
set wr_vecnames
wrdata startup.txt i(vldlp) i(vldbp) i(vldhp)
.endc
