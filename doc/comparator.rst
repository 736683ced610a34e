Comparator
==========

1 Circuit
---------

The comparator squares the bandpass feed in test mode. It is a
continuous-time current comparator with hysteresis and an input offset
memory, in cells/comparator.sp. It is built from sg13_hv devices on vdd, one
cap_cmim of 4 pF and one sg13_lv inverter on vddd.

The input ``in`` is the common source of an NMOS and a PMOS follower, biased
at IB/2 each by a replica stack that also sets the rest level ``mid`` of the
pin. The signal current splits between the two followers in class AB.
Cascoded mirrors copy both follower currents eight times into ``sum``, which
two small followers hold near ``ref`` with IB/20 each. An NMOS pair with a
4 IB tail compares ``sum`` with ``ref``, and its diode loads are copied twice
onto ``decide``, which swings from rail to rail. An hv inverter on vddd shifts
``decide_b`` to the vddd domain and an lv inverter drives ``out``.

The offset memory is a source-coupled pair whose output current I(xma) -
I(xmb) is returned to ``in``. Its gates are ``mem`` and ``mem_ref``, and the
hold capacitor sits between them. ``mem_ref`` is a follower of the input
replica, stiff enough to take the charging current of the capacitor. An
empty capacitor therefore means no correction, and only the error has to be
acquired after ``en`` rises. The memory range is about +-IB at the pin.

While ``test`` is low, a copy of each side of the decision pair, a quarter of
its load, drives the net current I1/4 - I2/4 through the switch ``xaw`` onto
``mem``. This loop settles when the decision pair is balanced, so the DC of
the feed and the offset of the whole front end are both cancelled. A rising
``test`` opens ``xaw`` near 0.7 V, and the dummy ``xad`` then takes back the
charge that ``xaw`` leaves on ``mem``. The correction is held for the rest of
the test mode.

The hysteresis is a current of IB/30 that switches steer into ``sum`` while
``out`` is low and into a two-diode dump otherwise. Half of it is drawn from
``sum`` at all times. The switches take the buffered ``decide_c``, so the
hysteresis acts with the edge of ``out`` and the idle branch does not charge
up and kick ``sum``. Both hysteresis paths are open during the null, which
then settles on the middle of the two thresholds.

2 Ports
-------

The subcircuit has the ports below, in this order.

========  ======================  ==============================================
Port      Level                   Function
========  ======================  ==============================================
in        1.19 V at tt            signal current, positive into the pin
en        0 or vdd                high enables the comparator
test      0 or vdd                low nulls the input, high holds the correction
bias      about vdd - 0.7 V       IB sunk by the bias bank from a PMOS diode
out       0 or vddd               high while the input current flows into in
vdd       2.5 V +-5%              analog supply
vddd      1.2 V +-10%             output stage supply
vss       0 V                     ground and substrate
========  ======================  ==============================================

3 Operation
-----------

The table below gives the state of the cell for each combination of the two
control pins.

======  ======  ===================================================
en      test    State
======  ======  ===================================================
low     any     off, hold capacitor emptied, ``in`` pulled low, out low
high    low     null running, ``decide`` held high, out low
high    high    correction held, out follows the input
======  ======  ===================================================

The null must run with ``test`` low for the 18 us that the tester sequence
gives after ``en`` rises. The nominal null settles in about 6 us, but it
slews for large errors. In four of the 30 mismatch samples the held voltage
still moved by 1 mV to 17 mV between 16 us and 19.9 us. A rising ``test`` takes the hold near 0.7 V,
closes the hysteresis paths right after, and releases ``decide`` near 1.8 V,
so every test mode starts with out low. Any step that the filter's own mode
switches put on the feed must come after the hold, that is above 0.7 V of
``test``, because the null loop follows the feed until ``xaw`` opens. The
testbench uses a 1 us edge on ``test``.

4 Sizing
--------

Every bias current is a multiple of the unit device (w=1u l=2u at IB/4)
mirrored from the diode at ``bias``. The memory pair is 0.5 um by 8 um, long
enough that the null loop, with 4 pF, settles without ringing. The pair
copies of the null are 0.6 um by 4.8 um, a quarter of the load, with enough
area that their mismatch stays small against the gain of the front end.
Their error is not cancelled, so it sets most of the residual offset. The
hysteresis sources are the longest devices in the cell (15 um) because they
carry IB/30. Each device line in the netlist gives its reason. Estimated wire
loads of 0.5 fF to 5 fF sit on the signal nodes and bias lines, plus 2 fF and
1 fF for the wells on ``in`` and ``sum`` and 40 fF for the bottom plate of
the hold capacitor on ``mem_ref``.

5 Measured figures
------------------

The testbench benches/comparator.sp feeds ``in`` as the filter does: an hv
PMOS copy of 2 IB plus signal from a w=40u l=1u mirror line with a cascode,
less a sink of 30 hv NMOS units of w=2u l=8u, switched in with ``en``. The
PTAT bias is a current source into an NMOS line of the same units. ``en``
rises at 2 us, ``test`` at 20 us with a 1 us edge. The offset and hysteresis
come from a triangle of +-0.02 IB at 0.0016 IB/us in hold, referred to the
signal of the bandpass state, and the delays from 0.1 IB and 0.7 IB rings at
100 kHz, measured from the crossing of the pin current to ``out`` at vddd/2.

The table lists the figures of ``signoff sim signoff/biquad.toml comparator``
at each corner (``--samples 0``) and over 30 fixed-seed mismatch samples at
tt (``--samples 30``). All come from the schematic.

==================================  ==========  =======  =========  ========
Figure (schematic)                  Limit       tt       slow_cold  fast_hot
==================================  ==========  =======  =========  ========
offset, nominal (IB)                            -0.0005  -0.0004    -0.0007
offset, mean +-3 sigma, 30 (IB)     +-0.01      -0.0083
                                                to 0.0077
hysteresis (IB)                     0.02        0.0046   0.0049     0.0044
delay, 0.1 IB ring (us)             0.2         0.175    0.181      0.170
delay change, 0.1 to 0.7 IB (us)                0.082    0.085      0.079
feed DC nulled, nominal (IB)                    -0.023   -0.027     -0.018
supply, 0.1 IB ring (uA)                        3.25     2.87       3.80
supply off (nA)                                 0.04     0.001      1.9
lv terminal span (V)                1.32        1.227    1.149      1.325
==================================  ==========  =======  =========  ========

Over the 30 samples the offsets lie between -0.0043 IB and +0.0056 IB, the
hysteresis between 0.0036 IB and 0.0067 IB, and the feed DC that the null
removed between -0.16 IB and +0.08 IB. The slow triangle gave exactly one
edge at each threshold in every run (``hyst_clean_v`` at least 0.54 V).

6 Open items
------------

The lv terminal span at fast_hot is 1.325 V against 1.32 V. The lv inverter's
gate ``outb`` dips about 5 mV below vss for under a nanosecond when
``decide_b`` falls, through the gate-drain capacitance of the hv level
shifter. The static levels stay within the rails. This is a listed miss.

The delay changes by about 80 ns between the 0.1 IB and 0.7 IB rings, above
the 50 ns that the test-mode timing budget allows. Half of it is the
hysteresis, which a small ring takes longer to cross. A residual offset also
skews the two edges of a small ring against each other (about 15 ns per
0.001 IB at 0.1 IB), although it does not move the period.

The null acquisition is slew-limited and has little margin against the
18 us from ``en`` to ``test``. It has not been run at slow_cold with
mismatch.

The delay is held to its limit at the nominal point of each corner only. No
noise run has been made, so the margin of the 0.0046 IB hysteresis against
chatter from noise is not shown.
