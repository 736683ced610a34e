Counted frequency above the AC centre
=====================================

With the auto-zeroed comparator in place, the counted frequency read 3.3 to
3.9 % above the AC bandpass centre (testmode bench, extracted core). An AC
run in test mode put the small-signal oscillation 2.9 % above the normal
bandpass peak, so the shift came from the loop, not from the comparator.

The two-integrator loop lags about 4.5 degrees at f0 in the mirror line
that feeds integrator 2 and in the cascode of the lowpass copy. A loop lag
theta pulls the bandpass peak down by about k theta / 4 and leaves the
frequency of the test-mode oscillation almost where it is. A lag phi in the
damping path moves the peak up by k phi / 2 and the oscillation by only
phi / 30, so a damping lag of half the loop's brings the two together.

A 1 pF cap_cmim on the collector node d of the damping copy puts its pole
near 15 f0. Like the loop's, this pole is set by a device in weak inversion,
so it moves with IB. The counted over AC ratio is now 1.004 to 1.009 over
the three corners (runs of the testmode bench with the extracted core).

The test-mode transients also stalled with "timestep too small" at one
corner or another. A shunt of 0.1 fF on every node and a truncation error
tolerance of 1 (trtol) in the test-mode decks let all three corners run
through.
