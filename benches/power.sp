* power bench: both supplies at the 100 kHz setting, comparator off

.param ibset=162n bit4=1 bit3=0 bit2=0 bit1=0 bit0=0 vload=1.2
.include fixture.inc
.include ../cells/biquad.sp

isig     0 iin dc 0
vtestsrc ntest 0 0
vcompsrc ncomp 0 0

* 300 us of settling after the operating point, then a 100 us average
.control
set num_threads=1
tran 0.5u 400u
let supply_uw = -(i(vsup)*v(vdd) + i(vsupd)*v(vddd))*1e6
meas tran power_uw avg supply_uw from=300u to=400u
.endc
