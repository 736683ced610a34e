* thd bench: lowpass distortion at 20 kHz, 0.5 IB peak, 100 kHz setting

.param ibset=162n bit4=1 bit3=0 bit2=0 bit1=0 bit0=0 vload=1.2
.include fixture.inc
.include ../cells/biquad.sp

* input at half the bias current of this temperature
bsig     0 iin i = 0.5*ibset*(temper+273.15)/300.15*sin(2*pi*20k*time)
vtestsrc ntest 0 0
vcompsrc ncomp 0 0

* KLU factors the extracted core's matrix in a third of the time of the
* default solver, with the same time steps
.option klu

.control
set num_threads=1
tran 0.1u 300u 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata thd.txt i(vldlp)
.endc
