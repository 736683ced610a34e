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

3. Results on the old cells
===========================

This is the run on the old, first-cut cells (``cells/`` as of commit
258cb3a), and it must be repeated on the redesigned cells. Every figure is from the schematic and was printed by one run of
``make -j2 crossing``.

The figures below are named as the benches print them. The damping phase is
that of the damping path at the bandpass centre, at the 162 nA and 1.62 uA
settings, which the stability bench reports with no row of its own.

===================  =========  ======  ========  =========  ======  =======  =======
Corner               bp_center  lp_q    power     settle     margin  damping  damping
                     (kHz)              (uW)      (us)       (deg)   162 nA   1.62 uA
===================  =========  ======  ========  =========  ======  =======  =======
cross_slow_cold      103.02     0.7241  13.64     47.22      51.02   -1.39    -3.60
cross_fast_hot_low   104.96     0.7267  17.17     32.34      48.78   -1.21    -2.30
cross_fast_cap_high  97.36      0.7200  19.02     33.04      48.99   -1.13    -2.30
cross_slow_cap_low   111.52     0.7322  13.64     45.27      51.18   -1.43    -3.61
===================  =========  ======  ========  =========  ======  =======  =======

The rows bp_center_untrimmed, lp_q, startup and loop_stability were met at
every crossing, and no block stopped working, so no crossing case is listed
as open. The comparator was not run, because the configuration has no bench
of that name yet and signoff answered with a configuration error. The power
row holds at tt only. signoff prints the 19.02 uW of cross_fast_cap_high as
missed against it, and that figure follows the supply, since the same
transistors at 70 C draw 17.17 uW at 2.375 V.

The wall time of the run was 2 min 55 s with two benches at a time. The
table below gives the time of each signoff run in seconds.

==========  ===============  ==================  ===================  ==================
Bench       cross_slow_cold  cross_fast_hot_low  cross_fast_cap_high  cross_slow_cap_low
==========  ===============  ==================  ===================  ==================
ac          10               7                   10                   8
power       13               13                  10                   11
startup     34               23                  29                   28
stability   46               16                  18                   48
==========  ===============  ==================  ===================  ==================
