Comparator offset as large as the test-mode ring
================================================

The first comparator had an input offset with an rms of 0.12 IB over
mismatch, against 0.003 IB without it. Most of it came from its small copy
mirrors (0.3 um by 0.6 um hv devices at IB/4). Its feed added a DC error of
about 0.05 IB at one sigma. The ring after the 0.1 IB kick is only about
0.1 IB, so in many seeds out toggled late or never, and the count started
on distorted edges. Reaching 0.0033 IB at one sigma by area alone would take
about 1,300 times the area, so the offset is now stored and cancelled.

While ``test`` is low, the decision pair's two sides are copied onto the
hold node ``mem``. An NMOS pair with mem and mem_ref on its gates returns a
correction current to ``in`` until the decision pair is balanced. The feed
DC and the offset of everything ahead of the pair are then cancelled
together. A rising ``test`` opens the sampling switch near 0.7 V, and the
correction is held on a 4 pF cap_cmim. The capacitor sits between the two
gates of the memory pair, so it starts empty with no correction, and the
follower that drives mem_ref takes its charging current without moving the
input replica.

Three effects set the residual. The charge left by the sampling switch is
taken back by a dummy, and the step on mem at the hold is about 0.05 mV,
below 0.0002 IB. The hysteresis paths are open
during the null, so the null settles between the two thresholds. The
quarter-size copies that drive the null are not cancelled themselves, and
their mismatch is the largest part. At 0.3 um by 2.4 um they gave offsets
up to 0.014 IB in a 30-sample run. At 0.6 um by 4.8 um the same run gives a
mean of -0.0003 IB and mean +-3 sigma of -0.0083 IB to +0.0077 IB (run
``signoff sim signoff/biquad.toml comparator --corner tt --samples 30``,
schematic), inside the 0.01 IB limit.

Copies at the full size of the decide chain would cancel more of the chain,
but they raise the loop gain four times, and the null then rang into a limit
cycle with 4 pF. A two-step null, with a small fine memory closed around
``decide``, is the next step if the margin is needed.

The memory gave the bench a second problem. With the old hysteresis switch
driven straight from decide, the idle hysteresis branch charged up to vdd
and, once the hysteresis current was cut to IB/20, its kick into sum made
out chatter on the slow triangle. The hysteresis current is now steered to a dump near
the level of sum and switched from the buffered decide_c.
