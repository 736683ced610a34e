Cascode-gate stack stalls the solver
====================================

With the transistor comparator in place, several runs stop with "Timestep
too small" or a failed operating point, and ngspice names the upper npn diode
of the vcn stack every time: late in the test-mode transient at fast_hot,
where the oscillation swings the vcr load, and in the operating points of the
vce and tuning benches at slow_cold. The stack runs at 0.4 IB with 0.34 pF on
vcn.

Running the stack at IB with 0.94 pF on vcn cleared the fast_hot trim and
test-mode runs, but the operating points of the stability and tuning benches
at slow_cold then fell back to transient starts that ran for more than ten
minutes. The stack was returned to 0.4 IB, and the failing runs stay on the
pending list until the stack is redesigned.
