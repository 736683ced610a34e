=====================================
ennead-biquad: design review record
=====================================

1. Review of the plan
=====================

The plan was reviewed before design by reading and hand calculation, and the
faults below were found. Each is kept here with its failing case, its
severity, the fix taken into the plan or the circuit, and the run that covers
it. Figures are from the schematic at tt unless a corner is named; the runs are
the sign-off benches of ``signoff/biquad.toml``.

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
     - ``ac`` bench, row lp_q_mismatch over 30 seeds: sigma(Q) 0.015, all
       30 inside. Met.
   * - F2
     - Systematic integrator loss adds to k in normal mode and to the
       negative damping in test mode, so the loop may not grow.
     - serious
     - Loss from base currents is about 0.02 and is outweighed by the loop's
       excess phase; both are measured and the test branch is sized with
       them (1/20 instead of 1/15).
     - ``testmode`` bench: growth 1.29 a period at tt. Over 30 mismatch
       seeds (rows osc_start_mismatch and count_vs_ac_mismatch of the
       project's configuration) 13 of 29 seeds do not grow by 1.5 over
       seven periods. Open, on the pending list.
   * - F3
     - Counting through class-A limiting reads several percent slow.
     - serious
     - Q1 and Q4 carry 2 IB, so limiting starts near 1.4 IB of V; a
       1 us kick of 0.1 IB starts a ring near 0.08 IB and the count ends
       before limiting.
     - ``testmode`` prints every counted period and the bandpass peak in it;
       count_vs_ac 0.973 at tt, at the limit. Open at fast_hot, where the
       transient stalls the solver.
   * - F4
     - Lag in the damping path or in-loop mirrors moves f0, the count and
       THD.
     - serious
     - The damping path is an npn copy on node c of integrator 1 with no
       mirror. The mirror feeding integrator 2 uses small devices.
     - ``stability`` prints the damping path phase (-1.2 degrees at f0,
       tt); lp_thd 0.25 %. Met at tt.
   * - F5
     - The trim cannot reach an 80 kHz part and the trimmed budget did not
       close.
     - serious
     - The untrimmed centre is set near 104 kHz at tt; a count-to-AC ratio
       r = 0.973 from the tt schematic removes the systematic offset.
     - ``trim`` bench, bp_center_trimmed 99.7 kHz at tt and 99.8 kHz at
       slow_cold. Open at fast_hot, where the transient stalls the solver.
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
       comparator's vddd output stage.
     - ``vce`` prints lv_max_v at vdd = 2.625 V.
   * - F8
     - A model of w1, w2 and k alone cannot agree within 2 %.
     - serious
     - Not built yet.
     - model_agreement is on the pending list.
   * - F9
     - Budget corrections for power, noise, VCE and run time.
     - minor
     - Power 15.8 uW at tt with Q1 and Q4 at 2 IB; VCE 1.18 V at 2.625 V
       at tt.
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
     - The testmode and trim benches enable the comparator at 2 us, raise
       test at 20 us, kick at 21 us and start the counter at 23 us, so all
       three steps fall inside one period. The counter is not started before
       test, because raising test steps the loop and gives one comparator
       edge of its own.
     - Fixed in the benches.
   * - 2
     - Random integrator loss is comparable to the test-mode damping.
     - Rows osc_start_mismatch and count_vs_ac_mismatch run testmode over
       30 seeds: 13 of 29 do not start clearly. Larger loop arrays or an
       adjustable test branch are the next step.
     - Still open, listed.
   * - 3
     - No bench simulates the extracted core.
     - The core is not drawn yet.
     - Not built, on the pending list.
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
