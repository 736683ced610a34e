Comparator
==========

1 Circuit
---------

The comparator squares the bandpass copy in test mode. It is a continuous-time
current comparator with hysteresis in cells/comparator.sp, built from sg13_hv
devices on vdd and one sg13_lv inverter on vddd.

The input ``in`` is the common source of an NMOS and a PMOS follower. A replica
stack (``xrq``, ``xrn``, ``xrp``, ``xrgd``) sets their gates so that each
carries IB/4 at rest and ``in`` sits at the replica level ``mid``. The signal
current splits between the two followers in class AB, so ``in`` moves by about
40 mV at 0.7 IB. Their source conductance of IB/(2 UT) puts the pole of ``in``
with the 50 fF feed near 20 ns.

Cascoded mirrors copy both follower currents eight times into the node
``sum``. Two small followers hold ``sum`` at ``ref``, the middle node of a
second replica, with IB/20 each. This makes ``sum`` a transimpedance of about
2 MOhm that compresses large inputs logarithmically. An NMOS pair with a 3 IB
tail compares ``sum`` with ``ref``, and its diode loads are copied twice onto
``decide``, which swings from rail to rail.

The hysteresis is a current of IB/13 that an NMOS switch, driven by
``decide``, steers into ``sum`` while out is low. Half of it is drawn from
``sum`` at all times, copied from a twin of the source. The gate charge of the
switch kicks ``sum`` towards the new state at each edge.

An hv NAND of ``en`` and ``decide_b`` runs from vddd and acts as the level
shifter, and an lv inverter drives ``out``. When ``en`` is low, the bias pin
is disconnected, every bias line is held off, ``decide`` is held high and
``out`` is low. The NAND also holds ``out`` low while vdd is absent.

A first version clamped ``sum`` with followers driven from the gain stage, in
the manner of a Traff comparator. With a few nA in the conducting follower
that loop rang into a limit cycle and ``out`` chattered on a slow ramp at the
typical and slow corners, also with 1 fF of Miller compensation. The fixed
followers close no loop around ``sum``. The two replicas must stay separate,
since shared follower gates couple ``sum`` back into the input stage and
bring the chatter back.

2 Ports
-------

The subcircuit has the ports below.

========  ======================  ==============================================
Port      Level                   Function
========  ======================  ==============================================
in        1.13 V at tt            signal current, positive into the pin
en        0 or vdd                high enables the comparator
bias      about vdd - 0.7 V       IB sunk by the bias bank from a PMOS diode
out       0 or vddd               high while the input current flows into in
vdd       2.5 V +-5%              analog supply
vddd      1.2 V +-10%             output stage supply
vss       0 V                     ground and substrate
========  ======================  ==============================================

3 Sizing
--------

Every bias current is a multiple of the unit device (w=1u l=2u at IB/4)
mirrored from the diode at ``bias``. The replica and input followers are ten
fingers of 0.4 um, so that the load followers of ``sum`` are exact fingers of
their own replica. The copy diodes are small (0.3 um by 0.6 um) to keep the
copy nodes fast, and the cascode gate stacks repeat one diode and one cascode
finger, which keeps the systematic offset near 0.001 IB. The output copies of
the comparator are 2 um long for the same reason. The hysteresis devices are
the longest in the cell (6.5 um) because they carry IB/13. Each device line
in the netlist gives its reason. The junction areas are those of a single
finger with 0.34 um of diffusion. Estimated wire loads of 0.5 fF to 5 fF sit
on the signal nodes and bias lines, plus 2 fF and 1 fF for the wells on
``in`` and ``sum``.

4 Measured figures
------------------

The table lists the figures of the testbenches, all on the schematic. The tt
column is from benches/blocks/comparator.sp (27 C, vdd 2.5 V, vddd 1.2 V, IB
162 nA), ss from benches/blocks/comparator_ss.sp (0 C, 2.375 V, 1.08 V,
133 nA) and ff from benches/blocks/comparator_ff.sp (70 C, 2.625 V, 1.32 V,
189 nA). The cell contains no kit resistor or capacitor, so the res and cap
corners do not change it. Delays run from the zero crossing of the input
current to ``out`` crossing vddd/2, with a 100 kHz sine.

==================================  ===============  =======  =======  =======
Figure (schematic)                  Requirement      tt       ss       ff
==================================  ===============  =======  =======  =======
hysteresis, slow triangle (IB)      0.005 to 0.02    0.0072   0.0069   0.0073
offset, slow triangle (IB)          none             0.0000   -0.0013  0.0010
delay rise, 0.1 IB (ns)             300 at most      214      209      223
delay fall, 0.1 IB (ns)             300 at most      205      239      182
delay rise, 0.3 IB (ns)             reported         155      164      155
delay fall, 0.3 IB (ns)             reported         142      162      131
delay rise, 0.7 IB (ns)             reported         130      141      128
delay fall, 0.7 IB (ns)             reported         115      131      108
rise delay change, 0.1 to 0.7 (ns)  target below 150 84       69       95
supply on, 0.1 IB (uA)              3 at most        1.91     1.53     2.28
supply on, 0.7 IB (uA)              3 at most        2.17     1.76     2.57
supply off, vdd (nA)                below 10         0.0006   0.0001   0.06
supply off, vddd (nA)               below 10         0.09     0.005    3.5
rest level of in (V)                0.8 to vdd-0.8   1.13     1.28     0.94
swing of in at 0.7 IB (mV)          small            80       76       89
lv terminal span (V)                1.32 at most     1.21     1.11     1.324
delay after supply ramp (ns)        defined output   155      164      155
first edge after en rises (ns)      defined output   1044     1436     1072
==================================  ===============  =======  =======  =======

Supply current is the sum from vdd and vddd, averaged over one period. It
includes IB at the bias pin. The delays after the supply ramp are those of
the 0.3 IB rising edge 20 us after a 10 us ramp from 0 V, started without an
operating point. The first edge after ``en`` is the start-up time with a
0.3 IB sine that starts with ``en``. The figure ``hyst_clean_v`` of the
testbenches is at least 0.54 V at every corner, so ``out`` made exactly one
edge at each threshold of the slow triangle.

5 Open items
------------

The lv terminal span at ff is 1.324 V against 1.32 V. It comes from the gate
of the NAND's PMOS, whose 2.6 V edge on ``decide_b`` kicks ``outb`` about
4 mV outside the vddd rails for about a nanosecond. The static levels stay
within the rails. This is a listed miss.

The rest level of ``in`` is 0.94 V at ff, inside the 0.8 V limit but below
the intended 1.0 V to 1.4 V. The rising delay changes by 69 ns to 95 ns
between 0.1 IB and 0.7 IB. This meets the target of 150 ns, and about 50 ns of
it comes from the hysteresis, which the input needs longer to cross at 0.1 IB.

The offset figures are systematic only. No mismatch run, noise run or supply
sequencing with vddd before vdd has been made.
