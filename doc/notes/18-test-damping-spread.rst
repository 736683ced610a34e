Test-mode damping spread over mismatch
======================================

In test mode the damping copy is replaced by a branch of -1/15, and the
loop should grow by 23 % a period. The random loss of the two integrators
adds to that damping. Over 30 mismatch seeds the ac bench reads a loss
sigma near 4.9 % for integrator 1 and 3.5 % for integrator 2, and the
testmode bench reads net dampings from -0.144 to +0.021 where eight periods
could be counted (sign-off run of the README, extracted core, tt). In 15 of
the 30 seeds the ring does not grow by 1.5 over seven periods, and in the
two seeds with the strongest growth the count runs into class-A limiting
(0.75 and 0.86 of the AC centre).

Each loss is set by the area ratio of the four npn arrays of its type-B
loop (64, 32, 64 and 64 units, 2.8 % together), the pair of its feedback
mirror (40u/1u, about 2.3 %) and its two bias sinks. Larger arrays cannot
reach the 0.02 margin at three sigma that the test mode needs: that would
take about ten times the units on every loop node, and the mirror pairs
cannot grow without slowing the loop.

The route left is a test branch whose strength is set by the amplitude of
the ring: a large negative damping, so that every part starts, that falls
as the ring reaches a set level well inside the class-A range. The count
then runs on a ring of known amplitude. This is not built, and the rows
osc_start_mismatch and count_vs_ac_mismatch stay on the pending list.

Attempts recorded so far:

1. First landing, branch of 1/20 with the loop's own excess phase: 13 of
   29 seeds did not start.
2. Base-current balance and weak-inversion mirrors, branch of 1/15, nominal
   growth 1.20 a period at tt: 15 of 30 seeds do not start.
