Comparator lv inverter past the rails on an edge
================================================

The comparator's output stage is an hv inverter on vddd, which shifts
``decide_b`` from the vdd domain, followed by an lv inverter that drives
``out``. The comparator bench takes the span of the lv inverter's
terminals at every instant, and it must stay within 1.32 V. At fast_hot it
read 1.325 V, because ``outb`` dipped about 5 mV below vss for under a
nanosecond each time ``decide_b`` fell. The dip is the gate-drain
feedthrough of the falling ``decide_b`` across the channel of xqn while it
turns off. The static levels stayed within the rails.

1 Attempts
----------

1. An 8 fF plate on ``outb``. The dip stayed at -5.35 mV, because the
   charge comes through xqn itself.
2. A narrow level shifter (0.5u/0.4u PMOS, 0.3u/0.45u NMOS) on inset rails
   ``vddd_inset`` and ``vss_inset``, each a 590 kOhm rhigh resistor from
   its rail carrying IB/4 from a bias unit on nbias or pbias, with 0.3 pF.
   The edges stayed inside vss and vddd, but the step of nbias and pbias at
   the rise of ``en`` pulled both rails about 0.2 mV past vddd and vss
   before the inset had built up.
3. As the second, with each bias unit reaching its rail through a cascode
   whose gate is on vddd or vss, 0.6 pF on each inset rail and 4 fF on
   ``outb``, which holds it while ``decide_b`` crosses the gap between the
   shifter's thresholds at ss.

2 Result
--------

The table below gives the third attempt in the comparator bench (``signoff
sim signoff/biquad.toml comparator --samples 0`` on branch lvedge, the cell
of commit f9f30ed, schematic).

====================  =====  ==========  =========  ========
Figure                Limit  tt          slow_cold  fast_hot
====================  =====  ==========  =========  ========
lv terminal span (V)  1.32   1.200       1.080      1.320
lowest outb (mV)             10.5        8.9        13.3
offset (IB)           0.01   -0.0003     -0.0002    -0.0005
delay (us)            0.2    0.184       0.190      0.177
supply (uA)                  3.33        2.94       3.90
====================  =====  ==========  =========  ========

The span at fast_hot is vddd itself, so no lv terminal passes either rail.
In the whole sign-off run of commit bec96e0, however, the operating point
of the ac deck at tt was not found within 30 minutes and one mismatch seed
of the comparator bench stopped with "timestep too small" at node ptat.
With ``en`` low the cascoded bias units of the inset rails leave their
inner nodes without a DC path, which is the likely cause, but it was not
run down. The third attempt was therefore taken out of the tree again, the
cell keeps the first output stage, and the fault stays on the pending list.
A fix should give those nodes a path while ``en`` is low, for example a
switch to the rail, before the inset rails go back in.
