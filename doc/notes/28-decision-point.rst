Decision point of the comparator in test mode
=============================================

The comparator nulls its own offset and the DC of its feed while test is
low, and holds that correction when test rises. Whatever moves the DC of
the feed between the two modes therefore stands at the decision point for
the whole count. The feed was a copy of the lowpass line, whose DC moved by
0.127 IB at one sigma when test rose (operating points over 12 seeds,
extracted core), against 0.01 IB at three sigma.

1 Design
--------

The feed is now xc1a, a pbranch copy of the m1a line, so the comparator
sees the bandpass state at 2 IB of quiescent current less its sink scf.
When test rises, the damping copy leaves x1 and the test branch joins it.
Their DC currents differ by a random amount, and the loop takes that step up
where it can. Integrator 1 is followed by integrator 2, and the lowpass line
moves until the copy of it at x1 cancels the step (a move of Δlp). The
bandpass state then moves only by what integrator 2 needs to hold the new
lowpass DC through its own loss, so the feed moves by about

    Δfeed = 0.7 loss2 Δlp

where loss2 is the random loss of integrator 2. Both factors are random,
with sigmas near 3.5 % and 0.1 IB, so the product is small in most parts
and large in the few where both are.

2 Measurement
-------------

The testmode bench prints decision_offset_ib, the move of the comparator
feed between an operating point with test low and one with test high, both
with the comparator enabled and its own test pin low so that its null keeps
the input at the same level. The row decision_offset judges it over the 30
mismatch seeds at three sigma.

The table below lists the operating points of six seeds at tt on the
extracted core, from op decks with test low and high on the netlists of
the testmode bench (``signoff sim signoff/biquad.toml testmode --samples
30`` on commit 6b76b58). The losses come from the ac bench of the same
seeds, and Δlp is the move of the lowpass line.

====  =========  =========  ========  ============  ===============
Seed  loss1 (%)  loss2 (%)  k         Δlp (IB)      Δfeed (IB)
====  =========  =========  ========  ============  ===============
1     9.72       -0.53      1.400     -0.018        0.00009
2     8.64       -0.89      1.380     0.084         -0.00072
3     15.17      -1.35      1.440     0.014         -0.00019
4     10.22      5.46       1.417     0.233         0.01248
5     6.76       2.07       1.384     -0.083        -0.00170
6     15.73      0.02       1.423     0.089         0.00003
====  =========  =========  ========  ============  ===============

3 Attempts
----------

1. Feed from the lowpass line: 0.127 IB at one sigma (operating points over
   12 seeds, extracted core).
2. Feed from the bandpass state on m1a: mean 0.0047 IB and sigma
   0.0072 IB over 30 seeds, so -0.0168 to +0.0261 IB at three sigma
   (clean-clone run of commit 4680e40, extracted core, tt). The largest
   offsets fall on the seeds with the largest loss2.
3. The main devices of every cascoded PMOS source in the bias bank and the
   diode of vbp at four times their area (3u/12u), op decks on seeds 1 to
   4: Δlp read -0.0195, 0.0779, 0.0119 and 0.2465 IB against -0.018,
   0.084, 0.014 and 0.233 IB before. The sources of the bias bank do not
   set the step. It comes from the copies on the m1a line and the DC
   balance of the damping copy and the test branch at x1, which are part of
   the loop.

4 Result
--------

The bandpass feed took the offset from 0.127 IB at one sigma to 0.0072
IB, but three sigma still spans -0.017 to +0.026 IB against +-0.01 IB, so
decision_offset stays on the pending list with that figure. The offset
does not stop a count in that run (design note 18, section 4), because
every ring that starts is many times larger. Two changes would reach the
limit. The damping copy and the test branch could carry the same DC, with
their balances trimmed as one pair, so the swap steps nothing at x1. Or
the comparator could take its null with test high before the kick, which
needs the loop held still while it settles and so a change of the tester
sequence. Neither is built.
