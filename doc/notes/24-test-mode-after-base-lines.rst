Test mode and counted centre after the base-line change
=======================================================

The first cut of the base-line change (design note 23) drove b1 at
1.07 IB, put a 1 pF plate on x2 and kept the 1 pF lag in the damping path.
Its ac figures were good at every corner, but the testmode bench on the
schematic at tt grew by 1.76 a period (net damping -0.18 instead of
-1/15), the count ran into class-A limiting, and count_vs_ac read 0.77.
Removing the x2 plate still left the counted frequency at 0.94 of the AC
centre.

1 Cause
-------

The landed circuit had a zero in integrator 1 near 7 f0 from its slow b1.
That lead, about 5 degrees at f0, cancelled most of the lag of the mirror
lines and of node x, so the test mode sat near -1/15 and the damping-path
lag could bring the counted and AC centres together. With b1 fast the lead
is gone and the loop lags about 5 degrees at f0. A test-mode AC fit of the
bandpass pole pair (hand runs, schematic, tt) moved the test-mode damping
in these steps: -0.074 landed, -0.114 with the highpass copy off b1, -0.142
with the bandpass pin on m1a and Q3 at 72 units, -0.205 with the x2 plate.
The same lag leaves the normal-mode bandpass peak above the pole frequency
that the test mode oscillates at, and every degree of damping-path lag
lowers the count against the AC centre by about 0.8 %.

2 Fix
-----

- The feedback branch of integrator 1 is 36.8u/1u, 0.92 of the mirror
  diode, a loss of 0.08. In test mode the loss offsets the loop's lag, and
  in normal mode it is part of the damping with the 90/64 copy. px1l
  supplies the 0.2 IB of quiescent current that the branch leaves short at
  x1.
- The damping path carries no lag. With the 1 pF plate on d the testmode
  bench counted 0.941 of the AC centre, and without it the test-mode pole
  sat at 0.974 of the bandpass peak (AC fit, schematic, tt).
- b1 is driven by Q2 alone at 0.6 IB. Its pole puts back part of the lead,
  which lifted the count to 0.978 (testmode bench, schematic, tt) and the
  highpass pin at 10 f0 from -1.03 dB to -0.22 dB, at the price of the two-tone product (design
  note 23).
- The x2 plate is removed.
- The lowpass path lags about 6 degrees in the two mirror lines, so the
  phase-read Q stood 5 % above the Q read at the centre. A 1.25 pF plate on
  c2 sets the phase-read Q, which the lp_q row takes, near 0.71.

3 Result
--------

On the extracted core at tt the testmode bench reads a growth of 1.13 a
period, a start after 1.12 periods and a count of 0.981 of the AC centre,
which is the ratio r that the trim now uses. The figures of every corner
are in the README. The test-mode damping is weaker than -1/15 (-0.039 at tt)
but every corner starts within about one period.
