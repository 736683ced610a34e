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

4 Run with the bandpass feed
----------------------------

The comparator now takes the bandpass state (design note 28) and loss1 is
read against the damping copy. The ac and testmode benches ran over the
same 30 seeds at tt on the extracted core in the clean-clone run of commit
4680e40 (``signoff run signoff/biquad.toml``). 20 of the 30 seeds grow by
1.5 over seven periods and 11 count within 0.97 to 1.03 of their AC
centre. loss1 reads 9.3 % on average with a sigma of 3.9 % (it holds the
deliberate 0.08 of design note 24), and loss2 0.2 % with a sigma of 3.4 %.
Over the seeds that were read, the net damping of the test mode follows

    net damping = -0.149 + 0.97 loss1 + 1.17 loss2      (residual 0.007)

so a sigma near 0.05 stands against a nominal -0.065.

Every seed that does not grow or does not count within 3 % is listed
below with its cause. Peak is the first peak of the ring at the bandpass
pin, period stretch the longest of the nine periods over the first, and
offset the decision offset of design note 28.

====  ======  ======  =======  =====  =======  =====  =====  =======  ==================
Seed  loss1   loss2   Net      Peak   Period   Grows  Count  Offset   Cause
      (%)     (%)     damping  (nA)   stretch         ratio  (IB)
====  ======  ======  =======  =====  =======  =====  =====  =======  ==================
1      14.11    2.72    0.029     48     1.00  no     0.969   0.0047  net damping
2      14.07    5.55    0.051     59     1.00  no     0.958   0.0137  net damping
4      11.05    1.93   -0.007     36     1.00  no     0.970   0.0019  net damping
8      12.14    2.49   -0.005     14     1.00  no     0.962  -0.0002  net damping
9      13.93    0.10   -0.017     14     1.00  no     0.979  -0.0000  net damping
10     13.80    6.71    0.063     58     1.00  no     0.952   0.0175  net damping
24     13.32    0.53   -0.004     93     1.00  no     0.989   0.0019  net damping
26     14.80    0.18    0.001     33     1.00  no     0.982   0.0002  net damping
5       8.15   -6.07             114     1.89  no      none   0.0200  limiting
6       3.65   -5.07             106     1.91  no      none   0.0141  limiting
13     19.84   -8.77   -0.066     75     1.24  yes    1.034   0.0280  limiting
14      8.78   -4.44   -0.120     76     1.86  yes    0.779   0.0116  limiting
18      5.21    2.38   -0.086     54     1.23  yes    0.955   0.0024  limiting
23      6.97   -0.65   -0.096     76     1.79  yes    0.922   0.0018  limiting
7       6.70    0.02   -0.084     43     1.06  yes    0.969  -0.0000  integrator 2 loss
12      6.68    1.72   -0.070     51     1.02  yes    0.966   0.0018  integrator 2 loss
17      7.08    1.68   -0.053     30     1.00  yes    0.969   0.0008  integrator 2 loss
20      7.89    2.94   -0.044     55     1.00  yes    0.961   0.0040  integrator 2 loss
21      8.06    2.07   -0.054     12     1.00  yes    0.966  -0.0013  integrator 2 loss
22      7.29    3.21   -0.041     39     1.00  yes    0.958   0.0027  integrator 2 loss
27     11.20    2.24   -0.029     46     1.00  yes    0.967   0.0027  integrator 2 loss
30      9.21    2.63   -0.027     12     1.00  yes    0.962  -0.0006  integrator 2 loss
====  ======  ======  =======  =====  =======  =====  =====  =======  ==================

The causes are these:

- Net damping (8 seeds). loss1 lies between 11 % and 15 %, or loss2 is
  high, so the random losses take up the whole test damping and the ring
  decays or holds. Some of these still count, off the AC centre.
- Limiting (6 seeds). A strong negative damping, mostly from a negative
  loss2, grows the ring into the class-A limit within the count window, so
  the periods stretch by up to 1.9 and two seeds finish fewer than nine
  periods before the run ends. The first peak is often 50 to 110 nA instead
  of the 18 nA of the kick, because the DC step of the damping swap when
  test rises (design note 28) kicks the ring as well.
- Integrator 2 loss (8 seeds). The ring grows cleanly but the count sits
  below 0.97 of the AC centre, because the count follows loss2 (design
  note 20). Over the 16 seeds that grow without limiting, count over AC is
  0.972 - 0.55 loss2.

No seed lost its count through the decision point. The decision offset
reaches 0.028 IB, but every ring that starts is many times larger, and the
largest offsets fall on seeds that a large loss2 already places in one of
the groups above. All three causes come back to the random loss of the two
integrators, as in the attempts above. What would change them is a smaller
ratio spread in the type-B loops (design note 20), or a test branch whose
strength follows the ring (attempt 3), whose merge would need its own
operating-point and run-time failures mended first.
