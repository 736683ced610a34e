=================================================
ennead-biquad: log-domain current-mode biquad
=================================================

1. Description
==============

ennead-biquad is the channel filter of a wake-up receiver on IHP SG13G2. It
takes one input current at ``iin`` and gives lowpass, bandpass and highpass
currents at ``ilp``, ``ibp`` and ``ihp`` at once. The bandpass centre follows
the PTAT bias current at ``ibias`` from 10 kHz to 1 MHz. A 5-bit trim,
taken once through the test mode, sets the centre of each part.

The integrators and the gain cell are drawn. Figures marked "extracted"
come from runs in which these two cells are the extracted layout and the
bias bank, mirrors and comparator are the schematic. Each figure names the
bench that made it.

2. Pins
=======

The top cell ``biquad`` has the pins below. Control inputs are static levels
in the vdd domain.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 2.5 V +-5 %
     - analog supply
   * - vddd
     - supply
     - 1.2 V +-10 %
     - comparator output stage
   * - vss
     - ground
     - 0 V
     - ground and substrate
   * - ibias
     - input
     - about vdd - 0.6 V
     - PTAT current sunk from an internal PMOS diode, 162 nA for 100 kHz at 27 C
   * - iin
     - input
     - about 2 Vbe (1.04 V at 27 C)
     - signal current, no DC, up to 0.5 IB peak
   * - ilp, ibp
     - output
     - 0.8 V to vdd - 0.8 V
     - lowpass and bandpass currents, cascoded; each sources the filtered
       signal, with a DC offset that mismatch sets and the trim does not
       remove
   * - ihp
     - output
     - 0.8 V to vdd - 0.8 V
     - highpass current, cascoded; sinks the filtered signal, with a DC
       offset that mismatch sets and the trim does not remove
   * - trim4..trim0
     - input
     - vdd logic
     - trim code, 16 nominal; factor 0.76 + 0.015 code
   * - test
     - input
     - vdd logic, edge 1 us or faster
     - high selects the oscillating test mode
   * - comp_en
     - input
     - vdd logic
     - high powers the comparator and its feed
   * - comp_out
     - output
     - vddd logic
     - squared lowpass state for the frequency counter

Note that ``ilp`` and ``ibp`` have the opposite polarity to ``ihp``: a
notch is formed as the lowpass current minus the highpass current.

3. Block diagram
================

The filter is built of the five blocks below. The bias bank sets every
current of the filter from ``ibias`` and the trim code, and only the mode
pins reach the output mirrors and the comparator.

::

    ibias, trim4..0 --> [ bias_bank ] --> IB sinks and sources, vcr, cascode gates
                                               |
    iin ------------> [ integrator 1 ] --c1--> [ gain_cell ] --d, hp------+
                            ^   | o1               |  lpx                  |
                            |   v                  v                       v
                        [ output_mirrors ] <-------+----------------> ilp, ibp, ihp
                            |   ^ o2
                            v   |
                      [ integrator 2 ] --c2--> [ gain_cell ]
                            |
    test, comp_en --> [ output_mirrors ] --cmp--> [ comparator ] --> comp_out

4. Operating conditions
=======================

Every figure of section 7 holds over the three corners below, which the
specification names. The bias follows absolute temperature, and the signal
pins are loaded by the next stage of the receiver (50 kOhm and 0.1 pF to
1.2 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vdd
     - vddd
     - Temperature
     - Passives and npn
   * - tt
     - typical
     - 2.5 V
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 2.375 V
     - 1.08 V
     - 0 C
     - wcs
   * - fast_hot
     - ff
     - 2.625 V
     - 1.32 V
     - 70 C
     - bcs

The bias ``ibias`` is 162 nA at 27 C for the 100 kHz setting and is
scaled from 16.2 nA to 1.62 uA for 10 kHz to 1 MHz. The input carries up to
0.5 IB peak of signal and no DC.

5. Circuit
==========

Each integrator is a translinear type-B cell. Q1 takes the summed input at
node x, Q2 follows x onto the base line b of Q1, Q3 follows x onto the
capacitor node c, and Q4 turns the capacitor voltage into the output
current. A PMOS mirror returns Q4's current to x, which makes the cell
lossless. Q1 and Q4 carry 2 IB in 64 units each. Q3 carries 1.2 IB in 72
units and Q2 0.6 IB in 36 units, so the followers run at equal density and
the base currents of the capacitor line cancel against those of the base
line within about 0.7/beta. A 0.2 pF plate from x to b lets b follow x
above the pole of the base line. Each base line carries only its Q1 and
Q2, so its pole sits near 18 f0, where blockers far above f0 see it (design
note 23).

The damping is a copy of Q4 in integrator 1 with 90 units against 64
(k = 1.406), sunk from x1 through a cascode, so no mirror sits in the
damping path. The highpass copy of Q1 sits on its own base line, driven
from x1 by a follower of 64 units at the density of Q2. The bandpass pin,
the highpass balance and the comparator feed are copies on the feedback
mirror line of integrator 1, and the lowpass pin is a copy on the line of
integrator 2. The transfer into integrator 2 has a Q4 copy of its own on
c1 and its own mirror line of 80u/2u devices, so the ratio errors of the
feedback line reach the lowpass Q only once (design note 29). All in-loop
MOS devices run in weak or moderate inversion up to the 1 MHz setting.

The loop lags about 5 degrees at f0 in its mirror lines and x nodes. The
feedback branch of integrator 1 is 0.937 of its mirror diode, a loss of
0.063 that takes this lag back in test mode and is part of the damping in
normal mode, and a 2.5 pF plate on c2 centres the lowpass Q over mismatch
(design notes 24 and 29).

In test mode a copy of the bandpass state at 1/15 replaces the damping. The
damping copy and its balance meet at one node, as do the test branch and
its sink, and only their net current, near zero at rest, is steered between
x1 and the collector rail vcr. A mode change therefore moves little charge
onto x1 whatever the edge of ``test``.

The blocks and their files are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Contents
   * - bias_bank
     - ``cells/bias_bank.sp``
     - reference diode at ibias, 5-bit trim of 0.5u/4u units, every IB sink
       and source, cascode gates, collector rail vcr
   * - integrator
     - ``cells/integrator.sp``
     - Q1 to Q4 as rows of Nx = 1 units, 10 pF in four cap_cmim, x to b
       plate; drawn
   * - gain_cell
     - ``cells/gain_cell.sp``
     - damping copy, highpass copy of Q1 and its follower, lowpass
       feedback copy, transfer copy, Q trim plate on c2; drawn
   * - output_mirrors
     - ``cells/output_mirrors.sp``
     - feedback mirrors, mode switches, test branch, pin cascodes
   * - comparator
     - ``cells/comparator.sp``
     - hysteretic current comparator with enable and offset memory
   * - biquad
     - ``cells/biquad.sp``
     - top level

6. Test mode and trim
=====================

The tester sets code 16 and raises comp_en, which nulls the comparator's
input offset, feed included, while test is low. It then raises test (edge
1 us or faster), which holds the null, kicks iin with 0.1 IB for 1 us and
starts the counter within one period. The counter counts its 10 MHz clock
over the eight periods that follow the first comparator edge after start
and shifts out the count N. A count outside 602 to 986 rejects the part.
Otherwise the code is round((N r / 800 - 0.76) / 0.015), with r = 0.978,
close to the counted-over-AC ratio of the ``testmode`` bench at tt with the
extracted core (0.979). The trim is taken once at 27 C and nominal supply.

The comparator takes a copy of the bandpass state. Its null is taken with
test low, and the DC step that the damping swap makes at x1 when test
rises moves its decision point by about 0.7 times integrator 2's loss
times that step: 0.0044 IB on average and -0.017 to +0.026 IB at three
sigma over 30 seeds, against a limit of 0.01 IB (design note 28).

The test mode does not yet reach its yield over mismatch. Over 30 seeds at
tt on the extracted core, 22 parts start within 20 periods and 10 count
within 3 % of their AC centre. Of the 8 that do not start, 3 have random
integrator losses as large as the test damping (loss1 8.6 to 11.3 % and
loss2 1.3 to 5.1 %), so one decays and two grow by only 1.02 and 1.03 a
period, and 5, whose integrator 2 gains (loss2 -4.3 to -9.3 %), ring into
class-A limiting before any count. Of the parts that count outside 3 %,
besides these, 4 grow with a net damping of -0.11 to -0.17 and run into
limiting within the count (0.84 to 0.91), and 9 grow cleanly but count
0.940 to 0.970 of their AC centre, because the count follows 0.976 - 0.56
loss2. Over the 21 seeds
that ring without limiting, the net damping follows -0.167 + 1.23 loss1 +
1.09 loss2, and over the 25 that ring it has a sigma of 0.044 against
-0.075 on the nominal part (design note 18). A smaller ratio spread in the
type-B loops, about three times the units in every array with
follower-driven mirrors, or a test branch whose strength follows the ring
would change this (design notes 18 and 20). These figures are read from
the per-seed listings of the ``ac`` and ``testmode`` benches of the
clean-clone run named in the README.

7. Characteristics
==================

The table gives every row of the specification with its limit, its worst
figure over the corners and where that occurs. lp_q is the lowpass gain at
its -90 degree phase point over its DC gain; a pole pair fitted to the
response, or the gain at the bandpass centre, reads a lower Q (the phase
reading is 1.065 times the reading at the bandpass centre in the further
figures below). The figures are from the
clean-clone CI run named in the README (``signoff run
signoff/biquad.toml`` on commit fdfcc87). The source column says what was simulated:
"extracted core" has the integrator and the gain cell extracted from their
layout and the other blocks as schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 16 22 14 12 14

   * - Row
     - Limit
     - Worst figure
     - Where
     - Bench
     - Source
   * - function_typical
     - -1 to 1 dB
     - -0.4277 dB
     - tt
     - function
     - extracted core
   * - function
     - -1 to 1 dB
     - -0.8146 to -0.1477 dB
     - slow_cold
     - function
     - extracted core
   * - bp_center_untrimmed
     - 80 to 120 kHz
     - 84.466 to 99.994 kHz
     - slow_cold
     - ac
     - extracted core
   * - bp_center_trimmed
     - 97 to 103 kHz
     - 99.516 to 99.994 kHz
     - slow_cold
     - trim
     - extracted core
   * - tuning_linearity
     - 0.9 to 1.1
     - 0.950
     - fast_hot
     - tuning
     - extracted core
   * - lp_q
     - 0.636 to 0.778
     - 0.701 to 0.723
     - slow_cold, fast_hot
     - ac
     - extracted core
   * - lp_q_mismatch
     - 0.636 to 0.778
     - 0.678 to 0.739
     - tt, 30 seeds
     - ac
     - extracted core
   * - lp_thd
     - at most 1 %
     - 0.364 %
     - slow_cold
     - thd
     - extracted core
   * - npn_vce
     - at most 1.5 V
     - 1.3352 V
     - slow_cold vdd=2.625
     - vce
     - extracted core
   * - osc_start
     - at most 20 periods
     - 1.004 periods
     - slow_cold
     - testmode
     - extracted core
   * - count_vs_ac
     - 0.97 to 1.03
     - 0.978 to 0.979
     - fast_hot, tt
     - testmode
     - extracted core
   * - power
     - at most 18 uW
     - 13.969 uW
     - tt
     - power
     - extracted core
   * - loop_stability
     - at least 45 degrees
     - 58.78 deg
     - slow_cold
     - stability
     - extracted core
   * - startup
     - at most 100 us
     - 53.926 us
     - slow_cold
     - startup
     - extracted core
   * - model_agreement
     - 0.98 to 1.02
     - 0.9820 to 0.9841
     - fast_hot, slow_cold
     - model
     - model against extracted core
   * - bp_dynamic_range (stretch)
     - at least 50 dB
     - 34.93 dB, unmet (34.93 to 35.42)
     - fast_hot
     - model
     - model noise, extracted core THD
   * - tuning_1khz_hot (stretch)
     - 0.9 to 1.1
     - 1.084, met (1.079 to 1.084)
     - fast_hot, 70 C
     - tuning
     - extracted core
   * - counter_bench
     - 0 failures
     - 0
     - tt
     - counter_tb
     - RTL
   * - counter_bench_checks
     - at least 16 checks
     - 243
     - tt
     - counter_tb
     - RTL
   * - counter_reset
     - 0 unknown outputs
     - 0
     - tt
     - counter_tb
     - RTL
   * - counter_setup_slack
     - at least 0 ns
     - 9.646 ns
     - slow
     - counter_flow
     - routed layout
   * - counter_hold_slack
     - at least 0 ns
     - 0.134 ns
     - fast
     - counter_flow
     - routed layout
   * - counter_route
     - 0 violations
     - 0
     - detailed route
     - counter_flow
     - routed layout

The project's own rows follow in the same form.

.. list-table::
   :header-rows: 1
   :widths: 22 16 22 14 12 14

   * - Row
     - Limit
     - Worst figure
     - Where
     - Bench
     - Source
   * - stopband_excess
     - at most 3 dB
     - 6.75 dB lowpass, unmet (bandpass 2.14 dB)
     - slow_cold
     - ac
     - extracted core
   * - hp_peaking
     - at most 0.5 dB
     - 0.3701 dB
     - slow_cold
     - ac
     - extracted core
   * - twotone_product
     - at most -40 dB
     - -34.1141 dB, unmet
     - slow_cold
     - twotone
     - extracted core
   * - lp_q_3sigma
     - 0.636 to 0.778, 3 sigma
     - 0.667 to 0.762 (mean +-3 sigma)
     - tt, 30 seeds
     - ac
     - extracted core
   * - osc_start_mismatch
     - at most 20 periods
     - 8 of 30 seeds do not start, unmet
     - tt, 30 seeds
     - testmode
     - extracted core
   * - count_vs_ac_mismatch
     - 0.97 to 1.03
     - 10 of 30 seeds inside, unmet
     - tt, 30 seeds
     - testmode
     - extracted core
   * - comparator_offset
     - +-0.01 IB, 3 sigma
     - -0.0090 to 0.0084 (mean +-3 sigma) IB
     - tt, 30 seeds
     - comparator
     - schematic
   * - comparator_hysteresis
     - at most 0.02 IB
     - 0.0047768 IB
     - slow_cold
     - comparator
     - schematic
   * - comparator_delay
     - at most 0.2 us
     - 0.1893 us
     - slow_cold
     - comparator
     - schematic
   * - decision_offset
     - +-0.01 IB, 3 sigma
     - -0.0169 to 0.0258 IB (mean +-3 sigma), unmet
     - tt, 30 seeds
     - testmode
     - extracted core
   * - headroom_main
     - at least 0.15 V
     - 0.1229 V, unmet
     - fast_hot
     - headroom
     - extracted core
   * - headroom_cascode
     - at least 0.1 V
     - 0.0838 V, unmet
     - fast_hot
     - headroom
     - extracted core
   * - startup_final_state
     - at most 0.02 IB
     - 0.00001 IB
     - tt, slow_cold, fast_hot
     - startup
     - extracted core

Further figures of the same runs are given below for design use.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bench, source
   * - Lowpass Q read by its phase over the Q read at the bandpass centre
     - 1.065
     - ac, extracted core, tt
   * - Lowpass, bandpass and highpass at 10 f0 over the second-order response
     - +6.6, +2.1, -0.06 dB
     - ac, extracted core, tt
   * - Two-tone product at f0, 0.25 IB tones at 8 f0 and 9 f0, bandpass pin
     - -34.8 dB below one tone
     - twotone, extracted core, tt
   * - Phase margin of the local loops at x, 10 kHz setting
     - 58.78, 58.97, 59.33 degrees at slow_cold, tt, fast_hot
     - stability, extracted core
   * - Phase margin of the local loops at x, 100 kHz setting
     - 58.95, 59.12, 59.33 degrees at slow_cold, tt, fast_hot
     - stability, extracted core
   * - Phase margin of the local loops at x, 1 MHz setting
     - 60.01, 60.12, 60.28 degrees at slow_cold, tt, fast_hot
     - stability, extracted core
   * - Lowpass, bandpass and highpass at 5 f0 and 10 f0, 100 kHz setting, tt
     - -25.4 and -33.4 dB, -9.6 and -14.9 dB, +0.13 and -0.06 dB
     - ac, extracted core
   * - Excess over the second-order response, lowpass, bandpass, highpass, 10 kHz and 1 MHz settings, tt
     - 6.5 and 7.0 dB, 1.5 and 0.9 dB, 0.64 and -0.02 dB
     - tuning, extracted core
   * - Two-tone product at f0 at slow_cold, tt and fast_hot
     - -34.1, -34.8 and -36.0 dB below one tone
     - twotone, extracted core
   * - Decision offset in test mode, mean and three sigma over 30 seeds, tt
     - 0.0044 IB, -0.017 to +0.026 IB
     - testmode, extracted core
   * - Trim step of code 31 over code 16 at the 1 MHz setting (1.225 asked)
     - 1.2180, 1.2148, 1.2136 at slow_cold, tt, fast_hot
     - tuning, extracted core
   * - Bandpass output noise, 30 to 300 kHz
     - 0.94 to 1.13 nA rms in the model, 0.99 to 1.18 nA in .noise of the whole filter
     - model, extracted core
   * - Bandpass THD of the transistors at the model's 1 % level (0.82 IB at the pin), tt
     - 1.67 %
     - model (transistor tone), extracted core
   * - Model count over model centre in test mode
     - 0.998 to 1.002
     - model

The test mode's yield over mismatch is given in section 6. The
dynamic range is about 15 dB below the stretch row because the class-A filter's
noise falls only with its capacitance (design note 21). The lowpass stands
above the second-order response near 10 f0 (design note 23). The highpass
pin at 1 MHz, 11.8 f0 at slow_cold, is set by the pole of its follower
line bh, so the function row keeps 0.19 dB to its limit there (design
notes 25 and 29).

8. Model
========

``model/biquad_model.sv`` is a real-number model of the state equations,
with class-A clipping, the excess phase of each integrator and path, lags
that move with the current they carry, noise and the test mode. Its
parameters come from open-loop runs of the cells at the same corner, and it
places the bandpass centre 1.6 to 1.8 % below that of the transistors at the
100 kHz setting (model_agreement in the run named above).
``doc/model.rst`` describes it.

9. Layout
=========

The integrator and the gain cell are drawn by ``layout/core.py`` and signed
alone in ``signoff/core.toml`` (zero DRC errors, LVS match, capacitance
extraction). Their floorplan and extracted figures are in
``doc/layout.rst``.

.. image:: plots/core_layout.png

10. Plots
=========

The plots were made by ``doc/plots.py`` (``make plots``) from the
clean-clone CI run of commit fdfcc87, with the integrator and the gain cell
extracted. The response plot shows each pin beside the second-order
response of its own f0 and Q, and the lowpass Q histogram marks the mean
and three sigma of the 30 seeds.

.. image:: plots/tuning.png
.. image:: plots/response_tt.png
.. image:: plots/lp_q_mismatch.png
.. image:: plots/bp_thd.png
.. image:: plots/testmode_tt.png
