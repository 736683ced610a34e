* function bench: three tones through the whole filter at the 100 kHz setting

.param ibset=162n bit4=1 bit3=0 bit2=0 bit1=0 bit0=0 vload=1.2
.include fixture.inc
.include ../cells/biquad.sp

* 10 kHz for the lowpass, 100 kHz for the bandpass, 1 MHz for the highpass,
* each 0.1 IB peak at this temperature
bsig 0 iin i = 0.1*ibset*(temper+273.15)/300.15*(sin(2*pi*10k*time)
+ + sin(2*pi*100k*time) + sin(2*pi*1meg*time))
vtestsrc ntest 0 0
vcompsrc ncomp 0 0

* KLU factors the extracted core's matrix in a third of the time of the
* default solver, with the same time steps
.option klu

.control
set num_threads=1
tran 20n 300u 0 20n
set wr_singlescale
set wr_vecnames
wrdata function.txt i(vldlp) i(vldbp) i(vldhp)
.endc
