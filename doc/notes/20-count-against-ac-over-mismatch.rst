Counted frequency against the AC centre over mismatch
=====================================================

With the amplitude-held test branch of design note 18 (third attempt),
every one of 30 mismatch seeds started, and the counted frequency lay 3.6 %
below to 6.0 % above the AC bandpass centre of the same part, while the
nominal part counted within 0.1 % of it. The spread does not come from the
test branch or the comparator. It comes from the random loss of
integrator 2. By the analysis below it holds for any test branch; for the
1/15 branch of this tree it was derived, not run.

With loss e1 and e2 in the two integrators and the damping k fed into x1,
the characteristic polynomial of the loop is

    s^2 + s ((k + e1) w1 + e2 w2) + w1 w2 (1 + (k + e1) e2)

so the normal-mode centre is sqrt(w1 w2) (1 + k e2 / 2). In test mode the
net damping at x1 is near zero once the ring is held, and the oscillation
runs at sqrt(w1 w2). The counted over AC ratio is therefore near
1 - (k / 2) e2 = 1 - 0.70 e2, whatever the test branch does.

The ac and testmode benches were run over the same 30 seeds at tt on the
extracted core (`signoff sim signoff/biquad.toml ac --samples 30`, and the
same for testmode), on the tree of the branch l6-amplitude-held-branch
before its comparator feed moved to the bandpass line, when 29 of the 30
seeds counted. Their count ratio follows

    count / AC = 1.0034 - 0.652 e2        (correlation -0.972)

where e2 is the loss that the ac bench prints for integrator 2. Its sigma is
3.2 % (3.7 % for integrator 1), so the ratio has a sigma near 2.1 %, and
about one part in six lies outside 0.97 to 1.03.

The loss of integrator 2 is the ratio error of its lossless feedback: the
four npn arrays of its translinear loop (64, 32, 64 and 64 units, and the
kit draws a 10 % area sigma for each npn13G2 instance, 2.8 % together), the
40u/1u pair of its feedback mirror (about 2 %) and its two bias sinks of 9
and 18 units (about 1.5 %). Holding the ratio inside 0.97 to 1.03 over 30
seeds needs a ratio sigma near 1.3 %, so a loss sigma near 2 %, about a
third of the present variance: three times the units in every array of
the core and three times the gate area of the mirror pair and sinks, whose
gates a follower would then drive to keep the pole (the plan's
follower-driven mirrors). That redraws the core and is not built;
count_vs_ac_mismatch stays on the pending list with this figure.
