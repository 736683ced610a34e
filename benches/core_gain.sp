* ----------------------------------------------------------------------------
* core_gain.sp   Gain cell copy ratios against a Q4 replica
* ----------------------------------------------------------------------------
.param ib=162n
.include ../cells/integrator.sp
.include ../cells/gain_cell.sp

xdut c1 c2 x1 bh d hp lpx t vcr 0 gain_cell

* replicas of Q4 and Q1, diode connected at 2 IB
iref1 0 c1 dc {2*ib}
iref2 0 c2 dc {2*ib}
iref3 0 bh dc {2*ib}
vq1 c1 nq1 dc 0
vq2 c2 nq2 dc 0
vq3 bh nq3 dc 0
xq4a nq1 c1 0 0 npn_array64
xq4b nq2 c2 0 0 npn_array64
xq1  nq3 bh 0 0 npn_array64

* follower held off with x1 at ground, so that only the replica feeds bh
vx1  x1  0 dc 0
vvcr vcr 0 dc 1.5

* copy collectors held near 2 Vbe, as the cascodes hold them
vd   d   0 dc 1.3
vhp  hp  0 dc 1.3
vlpx lpx 0 dc 1.3
vt   t   0 dc 1.3

.control
set num_threads=1
op
* collector currents leave the held nodes, so the copies read negative
* 90 damping units against the 64 of the replica, 1.406 by count
let k = -i(vd)/i(vq1)
let hp_ratio = -i(vhp)/i(vq3)
let lpx_ratio = -i(vlpx)/i(vq2)
let transfer_ratio = -i(vt)/i(vq1)
echo "k = $&k"
echo "hp_ratio = $&hp_ratio"
echo "lpx_ratio = $&lpx_ratio"
echo "transfer_ratio = $&transfer_ratio"
.endc
