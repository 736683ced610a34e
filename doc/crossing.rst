=============================================
ennead-biquad: runs at the crossing corners
=============================================

1. Crossing corners
===================

The locked corners move process, supply, temperature and passives together
(tt, slow_cold and fast_hot). The crossing corners pull them apart within the
ranges of the specification (2.5 V plus or minus 5 %, 0 to 70 C) and run the
short benches of each block once, outside CI. The transistors are paired as in
the locked corners, MOS ss with hbt wcs and MOS ff with hbt bcs. In the kit's
cornerCAP.lib, cap_wcs is the high cap_cmim corner (1.1 times 1.5 fF/um2) and
cap_bcs the low one (0.9 times). The cells contain no kit resistor, so res
only follows cap.

The corners below are defined in ``crossing/crossing.toml``.

======================  =======  =====  =========  =======  ======  ======
Corner                  MOS      HBT    res, cap   vdd (V)  vddd    T (C)
======================  =======  =====  =========  =======  ======  ======
cross_slow_cold         ss       wcs    typ        2.375    1.08    0
cross_fast_hot_low      ff       bcs    typ        2.375    1.08    70
cross_fast_cap_high     ff       bcs    wcs        2.625    1.32    70
cross_slow_cap_low      ss       wcs    bcs        2.375    1.08    0
======================  =======  =====  =========  =======  ======  ======

Note that cross_slow_cold has the process, supply and temperature of the
locked slow_cold corner. It keeps its passives typical, so that it is a
separate point from slow_cold, whose passives are at wcs. The two passive
crossings are the locked fast_hot and slow_cold corners with the cap_cmim
corner turned over.

2. Running
==========

``make crossing`` runs ``signoff sim crossing/crossing.toml BENCH --corner
CORNER --samples 0`` for the benches ac, power, startup, stability and
comparator at each crossing corner. It writes everything that signoff
prints, failures and exit codes included, to ``build/crossing/results.txt``,
with one file a bench beside it. ``make -j3 crossing`` runs three benches at
once. A bench that the configuration does not contain ends with a
configuration error, which is recorded once for that bench.

The configuration includes ``signoff/biquad.toml`` for its cells, benches and
solver options, so that the runs follow the design without edits. The locked
limits come with that include, and signoff prints each locked row's verdict
next to the figure at a crossing. The file adds corners only and no row. It
lies outside ``signoff/`` because CI runs every configuration there. The
option ``--samples 0`` must be kept, because the ac bench carries the
mismatch row, and without it signoff runs 30 mismatch samples of ac at each
crossing.

3. Results
==========

The figures below were printed by one run of ``make -j2 crossing`` on the
tree of this landing, with the integrator and the gain cell from their
extracted layout and the other blocks from the schematic. The damping phase
is that of the bandpass pin path at the bandpass centre, at the 162 nA and
1.62 uA settings, which the stability bench reports with no row of its own.

===================  =========  ======  ======  ======  ======  =======  =======
Corner               bp_center  lp_q    power   settle  margin  damping  damping
                     (kHz)              (uW)    (us)    (deg)   162 nA   1.62 uA
===================  =========  ======  ======  ======  ======  =======  =======
cross_slow_cold      104.24     0.6932  10.95   39.97   51.83   -1.56    -4.36
cross_fast_hot_low   103.01     0.7080  13.79   28.22   51.83   -1.39    -4.07
cross_fast_cap_high  94.82      0.7048  15.29   29.03   51.83   -1.28    -3.68
cross_slow_cap_low   114.29     0.6961  10.95   38.40   51.83   -1.69    -4.79
===================  =========  ======  ======  ======  ======  =======  =======

The comparator bench gave the figures below at the same corners
(schematic).

===================  ============  =============  ==========
Corner               offset (IB)   hysteresis     delay (us)
                                   (IB)
===================  ============  =============  ==========
cross_slow_cold      -0.00018      0.0048         0.190
cross_fast_hot_low   -0.00035      0.0044         0.175
cross_fast_cap_high  -0.00050      0.0043         0.176
cross_slow_cap_low   -0.00018      0.0047         0.190
===================  ============  =============  ==========

The rows bp_center_untrimmed, lp_q, startup, loop_stability and the
comparator's rows were met at every crossing, and no block stopped working,
so no crossing case is listed as open. The power row holds at tt only. The
integrator losses stayed at or below 0.1 % at every crossing. The runs at
the ff corners took 10 to 25 minutes each, against under a minute at the ss
corners, with two benches at a time and a CI run beside them.

The first record, on the first-cut cells, read bandpass centres of 97.4 to
111.5 kHz and lowpass Q of 0.720 to 0.732 at the same corners.
