Operating points at slow_cold
=============================

The vce operating points at slow_cold with vdd at 2.625 V failed, and
ngspice named the upper npn diode of the vcn stack every time. The stacks
ran at 0.4 IB, so at the 10 kHz setting and 0 C their diodes carried a few
nA. Both cascode-gate stacks now run at IB, with 10u/1u diodes, and 1 TOhm
from every node to ground (rshunt in the sign-off options) lets gmin
stepping settle the arrays of the 10 kHz setting, whose units carry under
0.5 nA.

In test mode the enabled comparator has two stable states, and an operating
point with it on had no unique answer. The vce bench now takes test mode as
the tester reaches it: an operating point with the comparator off, then
comp_en and test rise in a 40 us transient whose last point is read.
