Lowpass Q over mismatch
=======================

The lowpass Q of the mismatch run was met on the 30 fixed seeds, but not on
every other draw of 30. Over 200 seeds of the ac bench on the schematic at
tt the circuit of commit 993b4dd read a mean of 0.729 and a sigma of 0.026
(3.6 %), so mean + 3 sigma stood at 0.807 against 0.7778, and 8 of the 200
parts lay above the limit. The row lp_q_3sigma judges the mean and three
sigma of the same 30 seeds, and it missed at 0.791 on the extracted core.

1 Where the spread comes from
-----------------------------

With the outer loop written as in design note 20, the phase-read Q of the
lowpass pin follows

    Q ~ sqrt(G1 G2 T L C1 / C2) / Isc1 / (1 - G1 M1 + G1 kd)

where G1 and G2 are the gains of the two type-B cells (the base sink over
the capacitor sink times the area ratio of the four arrays), M1 the feedback
ratio of integrator 1, kd the damping copy over Q4, T the transfer into
integrator 2 and L the lowpass copy into x1. The loss of integrator 2 barely
moves this reading, because it lowers the DC gain as much as the gain at
the -90 degree point. In the circuit before the change, each relative ratio
error moved Q by its weight below.

=============================================  =========
Ratio                                          Weight
=============================================  =========
damping copy kd                                -0.95
mirror diode of m1a (in M1 and in T)           -1.1
feedback copy of m1a (M1)                      +0.62
transfer copy (T), lowpass copy (L)            +0.5
Q4 of integrator 1 (in M1 and in T)            +1.1
capacitor sink of integrator 1                 -0.67
base sink, Q1 to Q3 of integrator 2            +-0.5
base sink, Q1 to Q3 of integrator 1            +-0.17
=============================================  =========

The spread was split by running the ac bench with the kit's mismatch on
for one group of devices at a time (mm_ok = 0 on every other instance),
seeds 1 to 40, schematic, tt. These were hand runs on copies of the cells,
not sign-off runs. The table gives the variance of Q from each group in
%^2, before and after the change of section 2.

=====================================================  ========  ========
Group                                                  Before    After
=====================================================  ========  ========
mirror line m1a (diode, feedback, and the transfer)    5.19      2.06
transfer line m1t (diode and copy)                     -         0.47
npn arrays of integrator 1                             2.38      0.87
npn arrays of integrator 2                             1.89      1.74
damping copy                                           1.14      1.17
transfer copy on c1                                    -         0.64
lowpass copy                                           0.60      0.60
sinks of integrator 1                                  0.63      0.27
sinks of integrator 2                                  0.65      0.08
every other device                                     0.05      0.07
sum                                                    12.5      8.0
all devices, 200 seeds                                 12.6      6.8
=====================================================  ========  ========

The mirror diode of m1a was the largest single term. It fed both the
lossless feedback of integrator 1 and the transfer into integrator 2, so
its error reached Q twice and in the same direction, and Q4 of integrator 1
did the same through the same line.

2 Circuit
---------

- The transfer into integrator 2 leaves c1 through its own copy of Q4 (64
  units in the gain cell, collector o1t) and its own mirror line m1t, so
  the errors of Q4 and of the m1a diode reach Q once. The m1t devices are
  80u/2u, four times the area of the other mirrors, and their gate load is
  that of the m1a line they left, so the loop keeps its lag and the test
  mode its damping. A first cut with 40u/1u devices on m1t read a test-mode
  damping of -0.030 instead of -0.067 (testmode bench, schematic, tt), and
  its lowpass stood about 0.7 dB further above the second-order response
  at 10 f0 (ac bench, schematic, tt).
- The capacitor sink of integrator 1 and the base sink of integrator 2 are
  two 2u/8u units in series for each unit of current. Single 4u/16u
  devices of the same W/L moved f0 up by 17 % (ac bench, schematic, tt),
  because they do not carry the current that the 2u/8u reference sets.
- The feedback branch of integrator 1 is 0.937 of its diode (loss 0.063).
  The transfer copy adds 2 IB of base current to c1, which weakened the
  test-mode damping. Over 60 seeds of the testmode bench (schematic, tt)
  the net damping now reads a mean of -0.067 and a sigma of 0.045, as
  before the change (-0.068, 0.045).
- The Q trim plate on c2 is 2.5 pF (41 um square) in place of 1.25 pF. It
  lowers Q and f0 by the same 4 %.

The four rows of the transfer copy lengthen every spine of the gain cell.
On the highpass line bh that took the highpass pin at 1 MHz from -0.85 to
-0.95 dB at slow_cold (function bench, extracted core), 0.05 dB inside its
limit, so bh is now drawn on minimum tracks with a short spine, as b is in
the integrator. Its wiring fell from 149 to 128 fF and the pin reads
-0.81 dB there.

A larger base sink in integrator 1 with a weaker feedback branch would have
centred Q without lowering f0, but it broke the highpass balance (0.93 dB of
peaking, schematic, tt), so it was not kept.

3 Result
--------

The table gives the lowpass Q of the ac bench at tt. The 200-seed rows are
from the hand runs of section 1 on the schematic, and the 30-seed rows from
``signoff sim signoff/biquad.toml ac --corner tt`` on the extracted core,
with the fixed seeds and with ``--seed 2``.

==========================================  ========  =======  =================
Run                                         Mean      Sigma    Mean +- 3 sigma
==========================================  ========  =======  =================
before, schematic, 200 seeds                0.729     0.026    0.652 to 0.807
after, schematic, 200 seeds                 0.708     0.0185   0.652 to 0.763
after, extracted core, fixed seeds          0.714     0.016    0.667 to 0.761
after, extracted core, seeds of --seed 2    0.706     0.016    0.657 to 0.754
==========================================  ========  =======  =================

Of the 171 windows of 30 consecutive seeds in the 200-seed run, two (mean
+ 3 sigma at 0.779 and 0.780) miss the row, against 169 before the change.
The 200 seeds all lie within 0.660 to 0.762.

The change costs 0.8 uW (power 13.9 uW, tt, schematic) and lowers the
untrimmed centre by about 6 % (91.6 kHz at tt on the extracted core), of
which 4 % is the plate and the rest the load of the transfer copy on c1.

Over the same 60 seeds of the testmode bench (schematic, tt) 51 parts grow
against 49 before, 29 count within 3 % against 31, and the decision offset
reads -0.0149 to +0.0217 IB at three sigma against -0.0159 to +0.0238 IB.
In the clean-clone CI run of commit fdfcc87 (extracted core, 30 fixed
seeds at tt) lp_q_3sigma reads 0.667 to 0.762 and lp_q_mismatch 0.678 to
0.739, and lp_q reads 0.701 to 0.723 over the corners. Against the run of
commit 1dfbd08, before the change, the listed misses read: 8 of 30 seeds
that do not start (10 before), 10 of 30 that count within 3 % (9), a
decision offset of -0.0169 to +0.0258 IB (-0.0168 to +0.0261), a stopband
excess of 6.75 dB (6.80), a two-tone product of -34.11 dB (-34.02), and
headroom of 0.1229 V and 0.0838 V (0.1232 V and 0.0843 V), so none is a
tenth worse.
