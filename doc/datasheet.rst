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
   * - ilp
     - output
     - 0.8 V to vdd - 0.8 V
     - lowpass current, no DC, cascoded; sources the filtered signal
   * - ibp, ihp
     - output
     - 0.8 V to vdd - 0.8 V
     - bandpass and highpass currents, no DC, cascoded; each sinks the
       filtered signal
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

Note that ``ilp`` has the opposite polarity to ``ibp`` and ``ihp``: a notch
is formed as the lowpass current minus the highpass current.

3. Circuit
==========

Each integrator is a translinear type-B cell. Q1 takes the summed input at
node x, Q2 follows x onto the base line b of Q1, Q3 follows x onto the
capacitor node c, and Q4 turns the capacitor voltage into the output
current. A PMOS mirror returns Q4's current to x, which makes the cell
lossless. Q1 and Q4 carry 2 IB in 64 units each. Q3 carries 1.2 IB in 64
units and Q2 0.6 IB in 32 units, so the followers run at equal density and
the base currents of the capacitor line, which carries twice the unit area
of the base line, cancel against those of the base line. A 0.2 pF plate
from x to b keeps the local loop at x from peaking.

The damping is a copy of Q4 in integrator 1 with 90 units against 64
(k = 1.406), sunk from x1 through a cascode, so no mirror sits in the
damping path. The bandpass pin copy has the same area. The transfer into
integrator 2 and the highpass balance are further copies on the feedback
mirror line of integrator 1, and the lowpass pin and the comparator feed
are copies on the line of integrator 2. All in-loop MOS devices run in weak
or moderate inversion up to the 1 MHz setting.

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
     - damping copy, bandpass pin copy, highpass copy of Q1, lowpass
       feedback copy, c2 balance plate; drawn
   * - output_mirrors
     - ``cells/output_mirrors.sp``
     - feedback mirrors, mode switches, test branch, pin cascodes
   * - comparator
     - ``cells/comparator.sp``
     - hysteretic current comparator with enable and offset memory
   * - biquad
     - ``cells/biquad.sp``
     - top level

4. Test mode and trim
=====================

The tester sets code 16 and raises comp_en, which nulls the comparator's
input offset, feed included, while test is low. It then raises test (edge
1 us or faster), which holds the null, kicks iin with 0.1 IB for 1 us and
starts the counter within one period. The counter counts its 10 MHz clock
over the eight periods that follow the first comparator edge after start
and shifts out the count N. A count outside 602 to 986 rejects the part.
Otherwise the code is round((N r / 800 - 0.76) / 0.015), with r = 1.006,
the counted-over-AC ratio of the ``testmode`` bench at tt with the extracted
core. The trim is taken once at 27 C and nominal supply.

5. Characteristics
==================

The figures below are from the sign-off run named in the README, with the
integrator and the gain cell extracted and the other blocks as schematic,
worst over tt, slow_cold and fast_hot unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Bench
   * - Passband gain farthest from 0 dB (LP 10 kHz, BP 100 kHz, HP 1 MHz)
     - -0.15 dB at tt, +0.83 dB at fast_hot
     - -1 to 1 dB
     - function
   * - Bandpass centre, code 16
     - 95.9 to 113.0 kHz
     - 80 to 120 kHz
     - ac
   * - Bandpass centre after trim (100 ns and 1 us test edge)
     - 99.6 to 100.6 kHz
     - 97 to 103 kHz
     - trim
   * - Centre over the IB line, 10 kHz to 1 MHz
     - 0.949 to 0.967
     - 0.9 to 1.1
     - tuning
   * - Lowpass Q
     - 0.691 to 0.711; over 30 seeds 0.658 to 0.766
     - 0.636 to 0.778
     - ac
   * - Lowpass Q read at the bandpass centre over the phase reading
     - 1.009 to 1.025
     - (2 % aimed at)
     - ac
   * - Loss of integrator 1 and 2
     - at most 0.023 % and 0.100 %
     - (0.3 % aimed at)
     - ac
   * - Lowpass THD, 20 kHz, 0.5 IB
     - 0.40 %
     - 1 %
     - thd
   * - Largest npn13G2 VCE at 2.625 V
     - 1.34 V at slow_cold
     - 1.5 V
     - vce
   * - Test-mode start after the kick
     - 0.96 to 1.10 periods
     - 20 periods
     - testmode
   * - Counted over AC frequency (100 ns and 1 us test edge)
     - 1.004 to 1.010
     - 0.97 to 1.03
     - testmode
   * - Power, comparator off
     - 12.7 uW at tt
     - 18 uW
     - power
   * - Local loop phase margin
     - 51.8 degrees (from closed-loop peaking)
     - 45 degrees
     - stability
   * - Start-up to settled outputs, 10 us ramp
     - 41.5 us at slow_cold
     - 100 us
     - startup
   * - Comparator offset after the null, 30 seeds (schematic)
     - -0.0081 to +0.0076 IB (mean +-3 sigma)
     - 0.01 IB
     - comparator

Over 30 mismatch seeds, half of the parts do not grow in test mode, because
the random loss of the integrators is as large as the test damping (design
note 18). The highpass response peaks by about 2 dB near 8 f0. The
centre at the 1 kHz setting reads 1.12 to 1.14 of the IB line (stretch
row).

6. Layout
=========

The integrator and the gain cell are drawn by ``layout/core.py`` and signed
alone in ``signoff/core.toml`` (zero DRC errors, LVS match, capacitance
extraction). Their floorplan and extracted figures are in
``doc/layout.rst``.

.. image:: plots/core_layout.png

7. Plots
========

The plots are made by ``doc/plots.py`` from the tt runs of a sign-off run.

.. image:: plots/response_tt.png
.. image:: plots/tuning.png
.. image:: plots/testmode_tt.png
