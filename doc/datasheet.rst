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

All figures in this datasheet are from the schematic (no block is drawn yet)
and name the sign-off bench that made them.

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
     - about 2 Vbe (1.05 V at 27 C)
     - signal current, no DC, up to 0.5 IB peak
   * - ilp, ibp, ihp
     - output
     - 0.8 V to vdd - 0.8 V
     - signal currents, no DC, cascoded; each sinks the filtered signal
   * - trim4..trim0
     - input
     - vdd logic
     - trim code, 16 nominal; factor 0.76 + 0.015 code
   * - test
     - input
     - vdd logic
     - high selects the oscillating test mode
   * - comp_en
     - input
     - vdd logic
     - high powers the comparator and its bandpass feed
   * - comp_out
     - output
     - vddd logic
     - squared bandpass current for the frequency counter

3. Circuit
==========

Each integrator is a translinear type-B cell. Q1 takes the summed input at
node x, Q2 follows x onto the base line b of Q1, Q3 follows x onto the
capacitor node c, and Q4 turns the capacitor voltage into the output
current. A PMOS mirror returns Q4's current to x, which makes the cell
lossless with w = I3 / (C nf VT), I3 being the bias of Q3. Q1 and Q4 carry
2 IB, Q2 carries 8/3 IB in 64 units and Q3 4/3 IB in 32 units, so the loop
ratio A3 A4 / (A1 A2) of 1/2 balances I2 against I3.

The damping is a copy of Q4 in integrator 1 with 101 units against 64,
sunk directly from x1, so no mirror sits in the damping path. In test mode it
is parked on vcr and a positive copy of the bandpass state at 1/20 is
switched onto x1. Every switched current is steered, never cut.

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
     - Q1 to Q4 as rows of Nx = 1 units, Q4 copies, 10 pF in four cap_cmim
   * - gain_cell
     - ``cells/gain_cell.sp``
     - damping copy, bandpass pin copy and highpass copy of Q1
   * - output_mirrors
     - ``cells/output_mirrors.sp``
     - feedback mirrors, mode switches, test branch, pin cascodes
   * - comparator
     - ``cells/comparator.sp``
     - hysteretic current comparator with enable
   * - biquad
     - ``cells/biquad.sp``
     - top level

4. Test mode and trim
=====================

The tester sets code 16 and enables the comparator. It then raises test,
kicks iin with 0.1 IB for 1 us and starts the counter, all within one
period. The counter counts its 10 MHz clock over the eight periods that follow
the first comparator edge after start and shifts out the count N. A count
outside 602 to 986 rejects the part. Otherwise the code is
round((N r / 800 - 0.76) / 0.015), with r = 0.973, the counted-over-AC ratio
of the ``testmode`` bench at tt on the schematic. The trim is taken once at
27 C and nominal supply.

5. Characteristics
==================

The figures below are from the sign-off run given in the README, on the
schematic, worst over tt, slow_cold and fast_hot unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Bench
   * - Passband gain farthest from 0 dB (LP 10 kHz, BP 100 kHz, HP 1 MHz)
     - -0.90 dB at tt, -1.04 dB at slow_cold
     - -1 to 1 dB
     - function
   * - Bandpass centre, code 16
     - 95.7 to 114.1 kHz
     - 80 to 120 kHz
     - ac
   * - Bandpass centre after trim
     - 99.7 kHz at tt, 99.8 kHz at slow_cold
     - 97 to 103 kHz
     - trim
   * - Lowpass Q
     - 0.717 to 0.735; over 30 seeds 0.69 to 0.75
     - 0.636 to 0.778
     - ac
   * - Lowpass THD, 20 kHz, 0.5 IB
     - 0.29 %
     - 1 %
     - thd
   * - Largest npn13G2 VCE at 2.625 V
     - 1.18 V at tt
     - 1.5 V
     - vce
   * - Test-mode start after the kick
     - 0.54 periods at tt
     - 20 periods
     - testmode
   * - Counted over AC frequency
     - 0.973 at tt
     - 0.97 to 1.03
     - testmode
   * - Power, comparator off
     - 15.8 uW at tt
     - 18 uW
     - power
   * - Local loop phase margin
     - 48 degrees (from closed-loop peaking)
     - 45 degrees
     - stability
   * - Start-up to settled outputs
     - 49 us at slow_cold
     - 100 us
     - startup
   * - Centre over the IB line, 10 kHz to 1 MHz
     - 0.58 to 0.60
     - 0.9 to 1.1
     - tuning

The tuning compresses above the 200 kHz setting, and several corners of the
test-mode, trim and vce benches do not yet simulate to the end. These rows
are open and listed in ``signoff/pending``.

6. Plots
========

The plots are made by ``doc/plots.py`` from the tt runs of a sign-off run.

.. image:: plots/response_tt.png
.. image:: plots/tuning.png
.. image:: plots/testmode_tt.png
