=====================================
ennead-biquad: design review record
=====================================

1. Review of the plan
=====================

The plan was reviewed before design by reading and hand calculation, and the
faults below were found. Each is kept here with its failing case, its
severity, the fix taken into the plan or the circuit, and the run that covers
it. The runs are the sign-off benches of ``signoff/biquad.toml``.

.. list-table:: Faults found in the plan
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - F1
     - One area draw of 10 % for every npn13G2 instance gives a 20 % spread
       of each translinear loop ratio and a lowpass Q far outside 0.636 to
       0.778 over mismatch.
     - serious
     - Every matched device is a row of separately drawn Nx = 1 units: 64
       for Q1, Q2 and Q4, 32 for Q3, 96 for the damping copy.
     - ``ac`` bench, row lp_q_mismatch over 30 seeds; its figures are in
       the README's results table.
   * - F2
     - Systematic integrator loss adds to k in normal mode and to the
       negative damping in test mode, so the loop may not grow.
     - serious
     - The base currents cancel by construction: the followers run at equal
       density and each capacitor line carries twice the unit area of its
       base line, the Q2 to Q3 area ratio. The Q4 collectors sit at the
       level of x. The test branch is 1/15.
     - ``ac`` bench prints each integrator's loss: at most 0.15 % at all
       three corners on the extracted core. The random loss is the open
       part (review entry L6 below).
   * - F3
     - Counting through class-A limiting reads several percent slow.
     - serious
     - Q1 and Q4 carry 2 IB, so limiting starts near 1.4 IB of V; a
       1 us kick of 0.1 IB starts a ring near 0.13 IB at the bandpass pin
       and the count ends near 0.7 IB, before limiting.
     - ``testmode`` prints every counted period and the bandpass peak in
       it; count_vs_ac in the README's results table.
   * - F4
     - Lag in the damping path or in-loop mirrors moves f0, the count and
       THD.
     - serious
     - The damping path is an npn copy on node c of integrator 1 with no
       mirror. The in-loop mirrors run in weak or moderate inversion.
     - ``stability`` prints the damping path phase and the lag of every
       in-loop node at three settings (design note 13); lp_thd met.
   * - F5
     - The trim cannot reach an 80 kHz part and the trimmed budget did not
       close.
     - serious
     - A count-to-AC ratio r = 1.006, from the testmode bench at tt with
       the extracted core, removes the systematic offset.
     - ``trim`` bench at every corner (README). Parts with the untrimmed
       centre at 82 and 120 kHz trim to 100.28 and 100.35 kHz
       (doc/f5-trim.rst). Met.
   * - F6
     - A missing, saturated or glitched count became a valid trim.
     - serious
     - The counter returns 0 on a timeout and 65535 on overflow and ignores
       pulses under 300 ns; the conversion rejects counts outside 602 to 986.
     - ``counter_tb`` (243 checks) and ``tests/test_trim.py``. Met.
   * - F7
     - lv cascodes exceed 1.32 V at fast_hot.
     - minor
     - The filter uses hv devices only; lv devices are confined to the
       comparator's vddd output stage, whose static span is vddd.
     - ``vce`` prints lv_max_v at vdd = 2.625 V: 1.32 V at fast_hot. The
       comparator bench sees 1.325 V for under 1 ns at an edge (pending).
   * - F8
     - A model of w1, w2 and k alone cannot agree within 2 %.
     - serious
     - The model carries each integrator's excess phase and the lag of the
       damping, test, feedback and pin paths, all taken from open-loop runs
       of the cells at the same corner (``doc/model.rst``).
     - ``model`` bench, row model_agreement; its figures are in the README's
       results table.
   * - F9
     - Budget corrections for power, noise, VCE and run time.
     - minor
     - Power and VCE rows in the README's results table; run times there
       too.
     - ``power`` and ``vce`` benches; run times in the README.

2. Second review of the plan
============================

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Handling
     - State
   * - 1
     - A tester that raises test before starting the counter counts a limited
       oscillation.
     - The testmode and trim benches raise test at 4 us with the comparator
       enabled from the operating point, kick at 5 us and start the counter
       at 7 us, so all three steps fall inside one period.
     - Fixed in the benches.
   * - 2
     - Random integrator loss is comparable to the test-mode damping.
     - Rows osc_start_mismatch and count_vs_ac_mismatch run testmode over
       30 seeds and print each seed's growth and net damping.
     - Open, review entry L6.
   * - 3
     - No bench simulates the extracted core.
     - The integrator and gain cell are drawn; ac, trim, testmode and every
       other bench of ``signoff/biquad.toml`` simulate their extracted
       netlists.
     - Fixed.
   * - 4
     - osc_start passes on a ring that decays.
     - The testmode bench reports a start only if the bandpass envelope grew
       by 1.5 over seven periods, and prints 1000 periods otherwise.
     - Fixed.
   * - 5
     - The stability bench leaves out follower-driven mirror loops.
     - The mirrors are diode-connected with the diode at the cascode drain;
       no follower loop exists in this circuit.
     - Not applicable to this circuit.

3. Review of the first landing
==============================

The first landing was reviewed as a design review. Its entries, the
repairs and the runs that show them are below. The figures are from runs
with the extracted core at tt, slow_cold and fast_hot, named in the design
notes and the README.

.. list-table:: Entries of the review of the first landing
   :header-rows: 1
   :widths: 6 28 8 32 26

   * - Id
     - Failing case
     - Severity
     - Repair
     - Run, state
   * - L1
     - In-loop MOS devices in strong inversion: the centre compressed to
       0.58 of the IB line at 1 MHz, and slow_cold ran out of headroom.
     - serious
     - 40u/1u mirrors and 20u/1u cascodes in weak or moderate inversion;
       the transfer into integrator 2 taken from the feedback line; damping
       and bandpass pin copies both 90 units (design note 13).
     - ``tuning``: worst ratio 0.95 to 0.97 over the corners, lowpass Q
       printed at each setting. The mirror poles sit near 20 f0, not the plan's 60 f0
       (note 13). Met.
   * - L2
     - The lowpass Q depended on the method of reading it.
     - serious
     - Follows from L1 and the c2 balance plate (design note 14).
     - ``ac`` prints lp_q, lp_q_at_center and their ratio: 1.01 to 1.025
       over the corners, so fast_hot is 0.5 % past the 2 % aim. Open.
   * - L3
     - Comparator offset as large as the test-mode ring.
     - serious
     - Offset and feed DC nulled while test is low and held while it is high
       (design note 12).
     - ``comparator`` bench rows: offset over 30 seeds -0.0081 to +0.0076 IB
       as mean +-3 sigma (schematic, tt). Met; the null is not run with
       mismatch at the other corners.
   * - L4
     - Systematic integrator loss of about 1.5 %.
     - serious
     - Base-current balance and equal Q1 and Q4 collector voltages (design
       note 14).
     - ``ac`` prints both losses: at most 0.15 % at every corner. Met.
   * - L5
     - Operating points that did not converge.
     - serious
     - Cascode-gate stacks at IB with decoupled nodes, 1 TOhm solver shunt,
       test-mode vce from a settled transient (design note 17).
     - Every row printed at every corner (npn_vce from its own runs after
       the bench change, README); ``startup`` runs 10 us, 0.1 us and
       200 us supply ramps.
   * - L6
     - Test-mode damping spread over mismatch.
     - serious
     - Not repaired. The random loss of one integrator has a sigma near
       3.5 % (ac bench over 30 seeds), set by four npn arrays of 64 units
       and a mirror pair, against a test damping of -0.067. An
       amplitude-held test branch started all 30 seeds but is not merged
       (design note 18, third attempt), and the count moves by 0.65 times
       integrator 2's random loss whatever the branch (design note 20).
     - ``testmode`` over 30 seeds prints growth and net damping;
       osc_start_mismatch on the pending list.
   * - L7
     - Entering test mode dumped charge onto x1.
     - serious
     - Only the net current of the damping copy and its balance, and of the
       test branch and its sink, is steered between x1 and vcr, by gates
       that switch at one threshold.
     - ``testmode`` and ``trim`` run a 100 ns and a 1 us test edge at every
       corner; the datasheet allows 1 us.
   * - L8
     - Bandpass dynamic range near 38 dB against the 50 dB stretch row.
     - stretch
     - The model bench names the dominant sources from .noise. No source
       holds more than a few percent, and 50 dB needs about eight times the
       capacitance and the power (design note 21).
     - ``model`` bench, row bp_dynamic_range, printed and unmet.
   * - minor
     - Comparator feed on with comp_en low; bandpass pin copy unequal to
       the damping copy.
     - minor
     - The feed is cut with comp_en; both copies are 90 units.
     - ``power``; ``function``.

4. Review of the model landing
==============================

The landing that brought the model, the counter flow and the datasheet was
reviewed as a design review, with clean-clone runs of CI and probe runs on
the extracted core. Its entries, the repairs and the runs that show them
are below.

.. list-table:: Entries of the review of the model landing
   :header-rows: 1
   :widths: 6 28 8 32 26

   * - Id
     - Failing case
     - Severity
     - Repair
     - Run, state
   * - M1
     - A clean clone failed CI: the two core faults built their layouts at
       once and raced on the fixed file that the kit's PCell loader writes
       and deletes in the temporary folder.
     - serious
     - Every layout build runs with a private TMPDIR in its own build
       folder (``mk/layout.mk``).
     - ``signoff run signoff/core.toml`` builds both fault layouts; CI on
       clean clones (README). Fixed.
   * - M2
     - The highpass copy on b1 put the b1 pole near 7 f0, so the lowpass
       and bandpass pins stood 9 and 5 dB above the second-order response
       at 10 f0.
     - serious
     - The highpass copy has its own follower and base line, the bandpass
       pin is a PMOS copy on m1a, and b1 carries only Q1 and Q2 (design
       note 23).
     - ``ac`` and ``tuning`` print each pin against the second-order
       response. Bandpass met. Highpass peaking met (0.25 to 0.34 dB) once
       the integrator's b line was redrawn with 105 fF of wiring in place of
       154 fF (design note 25). Lowpass excess on the pending list with its
       figure (README).
   * - M3
     - The stability bench could not read below 51.83 degrees and missed
       the peak of the loop at x1.
     - serious
     - Both capacitor lines held, reference at 100 Hz, peak searched over
       the whole band, conversion in ``ennead/stability.py`` with tests
       (design note 22). The reading of 44.4 degrees took the peak for the
       Q; the same response is 49.2 degrees.
     - ``stability`` at three settings and three corners; loop_stability
       met (README). A 0.2 pF load on b1 lowers the figure by 2.7 degrees
       (design note 22).
   * - M4
     - Two tones of 0.25 IB near 10 f0 made a product at f0 only 22 dB
       below one tone.
     - serious
     - Follows from M2: the b1 pole moved from about 7 f0 to about 18 f0,
       and the redrawn b line raised it further (design note 25). A faster
       b1 reaches -46 dB on the schematic but takes the lead that the test
       mode and the counted centre need (design notes 23, 24).
     - ``twotone`` bench, row twotone_product; on the pending list with
       three recorded attempts.
   * - M5
     - The comparator's decision point moves when test rises.
     - serious
     - The comparator feed is a copy of the bandpass state on m1a. The
       testmode bench prints the move of the feed between test low and test
       high with the comparator enabled (design note 28).
     - ``testmode``, row decision_offset over 30 seeds: mean 0.0047 IB, -0.017 to +0.026 IB at three sigma against +-0.01 IB, on the pending list with three attempts (clean-clone run of commit 4680e40).
   * - M6
     - The PMOS cascode bias has no headroom at the 1 MHz setting.
     - moderate
     - vcp comes from a replica cascode on a triode device with an lv clamp
       (design note 26). A headroom bench judges every cascoded in-loop
       PMOS branch at three settings and trim codes 0, 16 and 31.
     - ``headroom``: every in-loop main device and cascode saturated at every setting, code and corner; headroom_main 0.123 V and headroom_cascode 0.084 V at fast_hot at the 16.2 nA setting against 0.15 V and 0.1 V, on the pending list (clean-clone run of commit 4680e40).
   * - M7
     - loss1 against the bandpass pin copy; startup judged against its own
       final state; comparator_lv_edge with one attempt; CI time without
       margin.
     - minor
     - loss1 is read against the damping copy with the lowpass state held.
       The startup bench also judges each pin's final DC against its
       quiescent value (row startup_final_state). comparator_lv_edge has its
       second and third attempts (design note 27). The test-mode decks raise
       test at 4 us, stop at 124 us and save two vectors.
     - startup_final_state met at every corner; comparator_lv_edge on the pending list with three attempts, the third met 1.320 V but lost an operating point in the whole run (design note 27); CI time in the README.
   * - M8
     - The test-mode mismatch rows.
     - serious
     - Run again over the same 30 seeds with the bandpass feed, and every
       seed that does not start or does not count sorted by cause with both
       integrator losses (design note 18).
     - 20 of 30 seeds grow and 11 of 30 count within 3 %; both rows on the pending list with the causes per seed (design note 18, section 4).

5. Review of the changed plan
=============================

The base-line change was reviewed before it was built, by reading and hand
calculation, from the specification, the plan and a description of the
change. The version reviewed drove b1 at 1.07 IB through a second follower
in the gain cell, set k to 1.5, put a 1 pF plate on x2 and balanced the two
integrators' base-current losses against each other. Its faults and what
became of them are below.

.. list-table:: Faults found in the changed plan
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Handling
     - Run, state
   * - R1
     - k = 1.5 covered about 0.07 of loop lag, which also makes the
       test-mode damping near -0.14, so the ring limits within five
       periods and the count runs into limiting.
     - serious
     - Confirmed: the testmode bench read a growth of 1.76 a period and a
       count of 0.77. The x2 plate is removed, k is back to 90/64, the
       feedback branch of integrator 1 carries a loss of 0.08 and the
       damping path no lag (design note 24).
     - ``testmode``: growth 1.13 and count 0.981 at tt on the extracted
       core; count_vs_ac at every corner (README).
   * - R2
     - The random loss spread is wider than any window of linear growth.
     - serious
     - Not changed by this work; it is review entry L6.
     - Pending (osc_start_mismatch, count_vs_ac_mismatch).
   * - R3
     - Integrator 2's deliberate negative loss reaches f0 through k, sets
       a bandpass floor near -40 dB, and the loss formula had its sign
       reversed.
     - moderate
     - Adopted: both integrators have Q2 at 36 units and 0.6 IB, so
       integrator 2 is balanced alone; the comment gives the formula with
       its sign.
     - ``ac`` prints loss2: 0.07 % at tt (README).
   * - R4
     - By hand estimate neither local loop closes below its b pole.
     - moderate
     - The bench reads the loops directly; the x2 plate is gone.
     - ``stability``: loop_stability met at every corner and setting
       (README).
   * - R5
     - The lowpass Q mismatch row fails about one run in three.
     - moderate
     - The transfer into integrator 2 got its own Q4 copy and mirror line,
       and two sinks four times the area: sigma 3.6 % to 2.6 % (design note 29).
     - lp_q_3sigma over 30 seeds (README).
   * - R6
     - The b1 follower split across two drawn cells is outside the common
       centroid, and x1 and b1 wiring between cells is not extracted.
     - moderate
     - The second b1 follower is gone, so b1 and its devices sit in one
       cell. x1 still joins the integrator and the gain cell (the highpass
       follower), and that wire between cells is not extracted.
     - Open for the wire between cells, noted in ``doc/layout.rst``.
