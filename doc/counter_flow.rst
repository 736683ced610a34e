==========================================================
ennead-biquad: place and route of the frequency counter
==========================================================

1. Design
=========

The frequency counter ``freq_counter`` (``rtl/freq_counter.sv``) is taken
from RTL to a routed and filled layout with OpenROAD-flow-scripts (ORFS) on
the ihp-sg13g2 standard cells. The run shows that the counter meets setup
and hold at the slow and the fast corner and routes without violations. It
is the command bench ``counter_flow`` of ``signoff/biquad.toml``, so every
sign-off run repeats it.

The ports are constrained in ``flow/constraint.sdc`` as listed below. Every
input is driven by sg13g2_buf_4 and every output carries 10 fF.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Constraint
   * - clk
     - input
     - 100 ns period (10 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold
   * - rst_n
     - input
     - asynchronous, at most 10 ns to the reset synchroniser, no hold check
   * - start
     - input
     - asynchronous, at most 10 ns to the first synchroniser flop, no hold check
   * - osc
     - input
     - asynchronous, at most 10 ns to the first synchroniser flop, no hold check
   * - sdo
     - output
     - output delay 20 ns (max) and 0 ns (min)
   * - sdo_valid
     - output
     - output delay 20 ns (max) and 0 ns (min)
   * - done
     - output
     - output delay 20 ns (max) and 0 ns (min)

The three asynchronous inputs each enter a two-flop synchroniser, so their
first flop has no setup, hold or recovery time to meet. The 10 ns bound,
taken without clock latency, keeps the input buffer close to that flop.
Cell and net delays are derated by 5 % (0.95 early, 1.05 late), which
applies at both corners.

2. Flow
=======

``flow/counter_flow.sh`` runs the stock ORFS Makefile
(``$FLOW_HOME/Makefile``) with ``DESIGN_CONFIG=flow/config.mk``, from
synthesis to the final GDS. Everything the flow writes goes to the folder
``$SIGNOFF_DIR``, by default ``build/counter_flow``, whose earlier results
are removed first. The flow log is ``flow.log`` in that folder.

The settings below differ from the platform's defaults.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow fast
     - timing repair and reports at both corners
   * - SLOW_LIB_FILES
     - sg13g2_stdcell_slow_1p08V_125C.lib
     -
   * - FAST_LIB_FILES
     - sg13g2_stdcell_fast_1p32V_m40C.lib
     -
   * - CORE_UTILIZATION
     - 30 %
     -
   * - CORE_MARGIN
     - 20 um
     - at 17.5 um the ring's via stacks end 1 um from the die edge, and a
       Metal3 pin beside one took 16 extra detailed-route iterations
   * - PLACE_DENSITY
     - 0.60
     -
   * - MAKE_TRACKS
     - ``flow/tracks.tcl``
     - Metal1 to Metal5 at a pitch of 0.48 um in x and 0.42 um in y, on the
       site and row grid
   * - CTS_CLUSTER_SIZE
     - 8
     - the Liberty fanout limit of 8 binds the clock tree too
   * - CTS_BUF_DISTANCE
     - 100 um
     - the same limit at the root of the tree
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     -
   * - FASTROUTE_TCL
     - ``flow/fastroute.tcl``
     - layer adjustment 0.3 on Metal2 to Metal5
   * - FILL_CELLS
     - sg13g2_fill_1 sg13g2_fill_2
     - no decap cells
   * - POST_FINAL_REPORT_TCL
     - ``flow/corner_slack.tcl``
     - writes the worst setup and hold slack of each corner to
       ``6_corner_slack.rpt``
   * - NUM_CORES
     - nproc, at most 3
     -

The script ends by printing the three figures below, which signoff prefixes
with the bench name and judges against the locked limits. It exits non-zero
and prints no figure when the flow fails, a report is missing, or a line of
the slack report cannot be read.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Limit
   * - setup_slack_ns
     - worst setup slack over slow and fast, ``6_corner_slack.rpt``
     - at least 0 (counter_setup_slack)
   * - hold_slack_ns
     - worst hold slack over slow and fast, ``6_corner_slack.rpt``
     - at least 0 (counter_hold_slack)
   * - route_violations
     - violations left in ``5_route_drc.rpt`` after detailed routing
     - at most 0 (counter_route)

``make counter_flow`` runs the same script outside signoff.

3. Results
==========

The figures below were printed by ``signoff sim signoff/biquad.toml
counter_flow`` on the tree of this landing. Signoff gave the bench one core,
and the run took 86 s. ``make counter_flow`` on 3 cores takes 70 s and
gives the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Status
   * - setup_slack_ns
     - 9.646
     - at least 0
     - met
   * - hold_slack_ns
     - 0.134
     - at least 0
     - met
   * - route_violations
     - 0
     - at most 0
     - met

The slack at each corner is given below. The worst setup path is the 10 ns
bound from rst_n to the first reset synchroniser flop, and the worst hold
path runs from state[2] to state[1].

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow (1.08 V, 125 C)
     - 9.646
     - 0.401
   * - fast (1.32 V, -40 C)
     - 9.858
     - 0.134

The flow times both corners in one session. Sessions with one corner's
Liberty loaded at a time, on the same final ODB, SPEF and SDC, gave the same
slow figures and a fast hold slack of 0.140 ns, so the flow's figures are
the more pessimistic and are the ones reported.

The routed block contains the standard cells below. The die is 171.0 um
square, and the cells other than fill take 5,420 um2 (33 % of the core).

.. list-table::
   :header-rows: 1

   * - Cells
     - Count
     - Area (um2)
   * - Sequential (sg13g2_dfrbpq_1)
     - 52
     - 2,547
   * - Combinational
     - 245
     - 2,373
   * - Inverters
     - 17
     - 93
   * - Timing repair buffers
     - 30
     - 254
   * - Clock buffers and inverters
     - 13
     - 152
   * - Total without fill
     - 357
     - 5,420
   * - Fill
     - 3,058
     - 10,866
