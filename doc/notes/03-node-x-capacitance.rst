Node x too slow for 64-unit arrays
==================================

With every device of the type-B loop at 64 units and all copies tied to x,
node x carried about 1 pF, against 10 pF at c. The highpass output was 2.4 dB
low at 1 MHz and the lowpass Q read 0.87 instead of 0.71. The base-emitter
capacitance of Q3 and the collectors of Q1 are about half of it, and the
lowpass and damping copies the rest.

The copies into x are now cascoded by hv NMOS, Q1 and Q4 carry 2 IB so that
the loop at x is twice as fast, and Q3 has half the area of Q2 with Q2 at
twice the current of Q3, which keeps the loop ratio and the integrator gain.
The highpass output is now within 0.25 dB at 1 MHz. The remaining excess
phase is returned by a damping copy of 96 units instead of 90.
