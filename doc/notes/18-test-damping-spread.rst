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

The route tried third is a test branch whose strength is set by the
amplitude of the ring: a large negative damping, so that every part
starts, that falls as the ring reaches a set level well inside the
class-A range. It was built and run, and is kept on the branch
l6-amplitude-held-branch, not in this tree; the rows osc_start_mismatch
and count_vs_ac_mismatch stay on the pending list.

Attempts recorded so far:

1. First landing, branch of 1/20 with the loop's own excess phase: 13 of
   29 seeds did not start.
2. Base-current balance and weak-inversion mirrors, branch of 1/15, nominal
   growth 1.20 a period at tt: 15 of 30 seeds do not start.
3. Amplitude-held test branch (branch l6-amplitude-held-branch). A linear
   copy of integrator 1's output line gives a negative damping of 0.27 and
   a class-AB dead zone of gain 0.8 beyond +-0.33 IB holds the ring between
   about 0.4 and 1.2 IB at the bandpass pin; the counter starts four periods
   after the kick. The copies sit on a gate line that joins m1a only while
   comp_en is high, because on m1a they raised Q by 4.5 % in normal mode,
   and the comparator feed moved to the bandpass line, because the lowpass
   DC moves by (k + 0.27) 2 IB times integrator 2's loss (about 0.1 IB a
   sigma) when the damping leaves x1, which the comparator's null cannot
   see. Over 30 seeds at tt on the extracted core all 30 parts started and
   the small-signal damping of the test-mode loop read 0.27 at the nominal
   part, but 3 of 30 counts lay outside 0.97 to 1.03 (0.964 to 1.060), for
   the reason of design note 20. Its whole sign-off run did not complete:
   the test-mode AC operating point failed in 4 of 30 seeds, the testmode
   bench at fast_hot ran past 30 minutes and one vce run at fast_hot failed,
   so it was not merged.
