Core layout
===========

1 Floorplan
-----------

The core is drawn as two cells, ``integrator`` (instanced twice in the
filter) and ``gain_cell``. Both are written by ``layout/core.py`` from the
kit's PCells (npn13G2, cmim and via_stack) and contain nothing else but
contacts, straps and labels. ``make layout`` writes ``build/gds/integrator.gds``
and ``build/gds/gain_cell.gds``.

Each cell is an array of npn13G2 units in rows. Units abut on their pSD
outline, at a pitch of 6.70 um for Nx = 1 and 12.25 um for Nx = 4, and rows
repeat every 7.11 um. Every unit drops its collector, base and emitter through
via stacks onto horizontal Metal3 tracks, one track for each net of a row.
The tracks end on vertical Metal4 spines to the left of the array, and each
spine carries its port label on Metal4 at its top end. The substrate ring of
the PCell has no contacts of its own, so the top and bottom of every ring are
contacted to Metal1 rails, which a Metal1 bar under the vss spine joins.

The spine of x is placed next to the array in the integrator, and the
spine of x1 is placed there in the gain cell, followed by d and lpx, which
join x1 through their cascodes in the filter. The base line b of the
integrator is kept light, because its wiring capacitance lowers the pole of
the local loop at x and peaks the highpass response near 7 f0 (design
note 25). b runs on minimum-width tracks to a short, narrow spine placed
beside the array, each pair of Q1 rows shares one b track between its
facing bases, and the Q3 units of the follower rows are strapped on Metal4
to the c tracks of the rows outside, so no c track runs beside b. The
highpass line bh of the gain cell is drawn light in the same way, because
its wiring lags the highpass pin at 1 MHz. In the integrator the four
2.5 pF cmim plates (40.78 um square) sit in a 2 x 2 block left of the
spines. Their top plates are joined on TopMetal1 and taken to the c spine,
and their bottom plates are joined on Metal5 and taken to the vss spine. A
0.2 pF plate from x to b sits below the block. The gain cell carries the
2.5 pF Q trim plate (41 um square) from c2 to vss left of its spines.
``doc/plots/core_layout.png`` shows both cells. It is written by
``doc/plot_layout.py`` from ``build/gds`` (``make plots`` runs it too), and
the picture below was made from the GDS that the sign-off run of section 4
checked.

.. image:: plots/core_layout.png
   :width: 100%

2 Cells
-------

The two cells have the sizes and contents below, as written by
``make layout`` and counted by the LVS of the sign-off run of section 4.
Every npn13G2 substrate is on vss.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Devices
     - Dummy units
   * - integrator
     - 223.6 x 125.9
     - 28,142
     - 236 npn13G2 Nx = 1, 5 cap_cmim
     - 70 Nx = 1
   * - gain_cell
     - 190.1 x 175.6
     - 33,389
     - 282 npn13G2 Nx = 1, 16 npn13G2 Nx = 4, 1 cap_cmim
     - 78 Nx = 1, 24 Nx = 4

The ports are labelled on the spines with the names below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Spines, array side first
   * - integrator
     - x, b, o, vcr, vss, c
   * - gain_cell
     - x1, d, lpx, t, c1, c2, bh, hp, vcr, vss

3 Centroid pattern
------------------

The unit arrays are interleaved by row. Every plan is symmetric under a half
turn about the centre of its array, so each device has its centroid there,
and a dummy unit closes both ends of every row. Rows of Q1 and Q4 keep x
away from o and b away from c, which a checkerboard of Q1 and Q4 units would
put side by side in every row. One Q1 row and one Q4 row on each side of
the centre are drawn mirrored, so that the Q1 rows of a pair face each
other across their shared b track. Q1 and Q4 then each hold half of their
units in either orientation, and both centroids lie 0.225 um above the
array centre, where they still coincide.

The integrator has the rows below, from top to bottom (``-`` is a dummy, the
digits name Q1 to Q4). Q2 (36 units) takes the middle twelve units of three
follower rows. Two of them carry both emitter lines, and the middle one has
two extra dummies at each end.

.. code-block:: text

   ------------------      dummy row
   -4444444444444444-      Q4   (o, c, vss)
   -1111111111111111-      Q1   (x, b, vss)
   -1111111111111111-
   -4444444444444444-
   -3333333333333333-      Q3   (vcr, x, c)
   -3322222222222233-      Q2   (vcr, x, b) between Q3 units
   -3333333333333333-
   ---222222222222---
   -3333333333333333-
   -3322222222222233-
   -3333333333333333-
   -4444444444444444-
   -1111111111111111-
   -1111111111111111-
   -4444444444444444-
   ------------------      dummy row

The gain cell has an Nx = 1 block over an Nx = 4 block, each closed by dummy
rows of its own and each symmetric under a half turn about its own centre.
The letters of the two plans name the devices below.

.. list-table::
   :header-rows: 1

   * - Letter
     - Device
     - Collector, base, emitter
     - Units
   * - D
     - damping copy
     - d, c1, vss
     - 90 Nx = 1
   * - L
     - lowpass feedback copy
     - lpx, c2, vss
     - 64 Nx = 1
   * - T
     - transfer copy into integrator 2
     - t, c1, vss
     - 64 Nx = 1
   * - F
     - follower of the highpass line
     - vcr, x1, bh
     - 64 Nx = 1
   * - H
     - highpass copy
     - hp, bh, vss
     - 16 Nx = 4

The copies D and L take the outer rows of the Nx = 1 block, the transfer
copy T a row in each quarter, and the follower F the four inner rows. Each
D row holds 15 units and one extra dummy, which changes ends from row to
row.

.. code-block:: text

   ------------------      Nx = 1
   -DDDDDDDDDDDDDDD--
   -LLLLLLLLLLLLLLLL-
   -TTTTTTTTTTTTTTTT-
   --DDDDDDDDDDDDDDD-
   -LLLLLLLLLLLLLLLL-
   -DDDDDDDDDDDDDDD--
   -TTTTTTTTTTTTTTTT-
   -FFFFFFFFFFFFFFFF-
   -FFFFFFFFFFFFFFFF-
   -FFFFFFFFFFFFFFFF-
   -FFFFFFFFFFFFFFFF-
   -TTTTTTTTTTTTTTTT-
   --DDDDDDDDDDDDDDD-
   -LLLLLLLLLLLLLLLL-
   -DDDDDDDDDDDDDDD--
   -TTTTTTTTTTTTTTTT-
   -LLLLLLLLLLLLLLLL-
   --DDDDDDDDDDDDDDD-
   ------------------
   ----------              Nx = 4
   -HHHHHHHH-
   -HHHHHHHH-
   ----------

4 Verification
--------------

The figures of this section are from the extracted layout, made by
``signoff run signoff/core.toml`` on the tree of this landing, unless another
run is named. That run signed both cells off (SIGNOFF PASS), and its stages
took 39 s in the clean-clone CI run of commit fdfcc87.

The checks gave the results below.

.. list-table::
   :header-rows: 1

   * - Check
     - integrator
     - gain_cell
   * - DRC, kit's KLayout deck (no density or antenna rules)
     - 0 errors
     - 0 errors
   * - LVS, Magic and netgen, shorted dummies dropped
     - 241 devices and 6 ports match
     - 299 devices and 10 ports match
   * - extracted wiring, capacitance only
     - 573 fF
     - 772 fF

The extracted netlists of that run give each net the wiring capacitance
below, to all other nets together. Node x carries 195 fF, of which 107 fF is
to vss, and b carries 105 fF, of which 64 fF is to vss. About 49 fF of b
lies in the metal of the npn13G2 PCells themselves (0.30 fF on each Q1 base
strip and 0.8 fF on each Q2 emitter), which the routing cannot reach.
Before the b line was redrawn it carried 154 fF. The wiring of d and lpx sits on the sources of their NMOS cascodes,
not on x1.

.. list-table::
   :header-rows: 1

   * - Cell
     - Net
     - Extracted (fF)
   * - integrator
     - x, b, c, o
     - 195, 105, 211, 83
   * - integrator
     - vcr
     - 129
   * - gain_cell
     - x1, bh
     - 85, 128
   * - gain_cell
     - d, lpx, t, hp
     - 117, 90, 91, 61
   * - gain_cell
     - c1, c2, vcr
     - 187, 100, 92

Each block has one row of its own, simulated on its extracted netlist with
ideal bias sources in the testbench. ``benches/core_integrator.sp`` feeds x
with 2 IB and sinks IB from c and IB/2 from b (IB = 162 nA), so that Q2 runs
at the density of Q3, and reads the -3 dB corner of the lossy response at o.
``benches/core_gain.sp`` drives c1, c2 and bh from diode-connected 64-unit
replicas at 2 IB, holds x1 at ground so that the follower stays off, holds
the copy collectors at 1.3 V and reads k as the current of d over that of
the c1 replica. The rows gave the figures below. The schematic column is
from ``signoff sim signoff/core.toml BENCH --corner tt --schematic`` with
the same decks.

.. list-table::
   :header-rows: 1

   * - Row
     - Limits
     - tt
     - slow_cold
     - fast_hot
     - Schematic, tt
   * - integrator_corner (kHz)
     - 85 to 100
     - 93.9
     - 94.6
     - 90.1
     - 95.1
   * - gain_k
     - 1.405 to 1.421
     - 1.4129
     - 1.4121
     - 1.4145
     - 1.4129

The same decks print the low-frequency gain of the lossy integrator (1.012,
1.013 and 1.014). It sits above one because the base current of Q1 takes a
larger share of the small Q2 current than the base current of Q4 takes of
Q3. The copy ratios read 1.004 to 1.005 for hp over the bh replica and
1.004 to 1.006 for lpx over the c2 replica and for the transfer copy over
the c1 replica.

The corner of a bare 10 pF was found from the schematic deck of that
``signoff sim`` run, run again by hand in ngspice at tt with 90 pF added on
c and its flat gain read at 100 Hz. It read 9.746 kHz against 95.05 kHz
without the addition, which puts 0.28 pF of device capacitance on c
and the bare corner at 97.7 kHz. The extracted wiring lowers the tt corner by
a further 1.3 %.

The limits of both rows were checked against variants of the decks and
extracted netlists of the sign-off run, edited and run by hand in ngspice at
the three corners. They gave the figures below.

.. list-table::
   :header-rows: 1

   * - Variant
     - Row
     - Range over the corners
   * - one c plate removed
     - integrator_corner
     - 119 to 125 kHz
   * - 1.5 pF added on c
     - integrator_corner
     - 77 to 83 kHz
   * - 89 damping units
     - gain_k
     - 1.396 to 1.399
   * - 91 damping units
     - gain_k
     - 1.428 to 1.430

The same run applied the two planted faults below to copies of the project,
and both were caught.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Caught by
   * - ``tests/faults/integrator_unit_mistyped.patch``
     - one unit of a Q1 row typed as Q4
     - LVS, 63 Q1 and 65 Q4 units against 64 each
   * - ``tests/faults/damping_units_dropped.patch``
     - 81 damping units in layout and schematic
     - gain_k, 1.271 to 1.273 at the three corners
