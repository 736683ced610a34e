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

The spine of x is placed next to the array, and in the gain cell the spines
of d and lpx are, because both join x1 in the filter. In the integrator the
four 2.5 pF cmim plates (40.78 um square) sit in a 2 x 2 block left of the
spines. Their top plates are joined on TopMetal1 and taken to the c spine,
and their bottom plates are joined on Metal5 and taken to the vss spine. A
0.2 pF plate from x to b sits below the block, and the gain cell carries a
0.39 pF plate on c2 left of its spines.
``doc/plots/core_layout.png`` shows both cells (``make plots``).

.. image:: plots/core_layout.png
   :width: 100%

2 Cells
-------

The two cells have the sizes and contents below. Every npn13G2 substrate is
on vss.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Devices
     - Dummy units
   * - integrator
     - 222.6 x 118.8
     - 26,434
     - 224 npn13G2 Nx = 1, 5 cap_cmim
     - 64 Nx = 1
   * - gain_cell
     - 161.2 x 125.9
     - 20,290
     - 156 npn13G2 Nx = 1, 38 npn13G2 Nx = 4, 1 cap_cmim
     - 42 Nx = 1, 22 Nx = 4

The ports are labelled on the spines with the names below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Spines, array side first
   * - integrator
     - x, b, o, vcr, vss, c
   * - gain_cell
     - d, lpx, c1, c2, b1, bp, hp, vss

3 Centroid pattern
------------------

The unit arrays are interleaved by row. Every plan is symmetric under a half
turn about the centre of its array, so each device has its centroid there,
and a dummy unit closes both ends of every row. A checkerboard of Q1 and Q4
units was drawn first. It put x beside o and b beside c in every row and gave
223 fF of wiring on x, against 171 fF for the row pattern below.

The integrator has the rows below, from top to bottom (``-`` is a dummy, the
digits name Q1 to Q4).

.. code-block:: text

   ------------------      dummy row
   -4444444444444444-      Q4   (o, c, vss)
   -1111111111111111-      Q1   (x, b, vss)
   -1111111111111111-
   -4444444444444444-
   -3333333333333333-      Q3   (vcr, x, c)
   -2222222222222222-      Q2   (vcr, x, b)
   -3333333333333333-
   -3333333333333333-
   -2222222222222222-
   -3333333333333333-
   -4444444444444444-
   -1111111111111111-
   -1111111111111111-
   -4444444444444444-
   ------------------      dummy row

The gain cell has an Nx = 1 block over an Nx = 4 block. D is the damping copy
(d, c1, vss), L the lowpass feedback copy (lpx, c2, vss), P the bandpass copy
(bp, c1, vss) and H the highpass copy (hp, b1, vss).

.. code-block:: text

   ------------------      Nx = 1
   -DDDDDDDDDDDDDDDD-
   -LLLLLLLLLLLLLLLL-
   -DDDDDDDDDDDDDDDD-
   -LLLLLLLLLLLLLLLL-
   -DDDDDD-P-DDDDDDD-
   -DDDDDDD-P-DDDDDD-
   -LLLLLLLLLLLLLLLL-
   -DDDDDDDDDDDDDDDD-
   -LLLLLLLLLLLLLLLL-
   -DDDDDDDDDDDDDDDD-
   -PHPHPHPP-              Nx = 4
   -HPHPHPHP-
   --PHPPHP--
   -PHPHPHPH-
   -PPHPHPHP-
   ----------

4 Verification
--------------

The figures of this section are from the extracted layout, made by
``signoff run signoff/core.toml`` on the tree of this landing, unless the
schematic is named. That run signed both cells off (SIGNOFF PASS) in under
half a minute. The per-net table below is from the first drawing, before
the x to b plate of the integrator and the c2 balance plate of the gain
cell were added.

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
     - devices and 6 ports match
     - devices and 8 ports match
   * - extracted wiring, capacitance only
     - 564 fF
     - 638 fF

The extraction gives each net the wiring capacitance below, to all other
nets together. The schematic carried the estimates in the last column until
the layout replaced them. Note that x itself carries 171 fF against the
30 fF estimated. The wiring of d and lpx sits on the sources of their NMOS
cascodes, not on x1.

.. list-table::
   :header-rows: 1

   * - Cell
     - Net
     - Extracted (fF)
     - Former estimate (fF)
   * - integrator
     - x
     - 171
     - 30
   * - integrator
     - b
     - 122
     - 20
   * - integrator
     - c
     - 199
     - 40
   * - integrator
     - o
     - 81
     - 15
   * - integrator
     - vcr
     - 114
     - none
   * - gain_cell
     - d
     - 111
     - 20
   * - gain_cell
     - lpx
     - 83
     - 15
   * - gain_cell
     - bp
     - 115
     - 10
   * - gain_cell
     - hp
     - 94
     - 10
   * - gain_cell
     - c1, c2, b1
     - 191, 84, 92
     - none

Each block has one row of its own, simulated on its extracted netlist with
ideal bias sources in the testbench. ``benches/core_integrator.sp`` feeds x
with 2 IB and sinks IB/2 from b and IB from c (IB = 162 nA), and reads the
-3 dB corner of the lossy response at o. ``benches/core_gain.sp`` drives c1,
c2 and b1 from diode-connected 64-unit replicas at 2 IB, holds the copy
collectors at 1.3 V and reads k as the current of d over that of the c1
replica. The rows gave the figures below.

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
     - 93.7
     - 94.5
     - 90.0
     - 94.8
   * - gain_k
     - 1.40 to 1.425
     - 1.4129
     - 1.4121
     - 1.4153
     - 1.4129

The same decks print the low-frequency gain of the lossy integrator (1.012,
1.013 and 1.014) and the copy ratios hp over the b1 replica (1.004 to 1.005)
and lpx over the c2 replica (1.004 to 1.006). The extracted netlist lists each
Nx = 4 unit of the bandpass copy as four Nx = 1 devices, so bp over d reads
exactly 1 there, against 0.9996 on the schematic.

The planted fault ``tests/faults/integrator_unit_mistyped.patch`` types one
unit of a Q1 row as Q4. LVS catches it, with 63 Q1 units against 65 Q4 units.
