* twotone bench: difference product of tones at 8 f0 and 9 f0, 100 kHz setting

.param ibset=162n bit4=1 bit3=0 bit2=0 bit1=0 bit0=0 vload=1.2
.include fixture.inc
.include ../cells/biquad.sp

* two tones of 0.25 IB each at this temperature
* The input is read back as @bsig[i]. A 0 V source in series at iin gave a
* singular matrix during gmin stepping, so none is used.
bsig     0 iin i = 0.25*ibset*(temper+273.15)/300.15*(sin(2*pi*800k*time) + sin(2*pi*900k*time))
vtestsrc ntest 0 0
vcompsrc ncomp 0 0

* KLU factors the extracted core's matrix in a third of the time of the
* default solver, with the same time steps
.option klu

* 30 us to settle, then five periods of the 100 kHz difference, 20 ns steps
.control
set num_threads=1
save i(vldbp) @bsig[i]
tran 20n 80u 0 20n
set wr_singlescale
set wr_vecnames
wrdata twotone.txt i(vldbp) @bsig[i]
.endc
