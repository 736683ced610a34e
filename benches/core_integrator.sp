* ----------------------------------------------------------------------------
* core_integrator.sp   Lossy integrator corner at IB = 162 nA
* ----------------------------------------------------------------------------
.param ib=162n
.include ../cells/integrator.sp

xdut x b c o vcr 0 integrator

* Q1 and Q4 at 2 IB, Q3 at IB and Q2 at the same density (IB/2 for 36
* units against 72), so the lossy gain is one and the corner is IB/(C VT)
iin  0 x   dc {2*ib} ac 1
isb  b 0   dc {ib/2}
isc  c 0   dc {ib}
vcr  vcr 0 dc 1.5
vo   o 0   dc 1.3

.control
set num_threads=1
op
ac dec 50 1k 10meg
let gain = mag(i(vo))
meas ac dc_gain find gain at=1k
let corner = dc_gain/sqrt(2)
meas ac fc when gain=corner
let fc_khz = fc/1e3
echo "fc_khz = $&fc_khz"
echo "dc_gain = $&dc_gain"
.endc
