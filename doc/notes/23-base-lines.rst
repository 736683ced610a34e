Base lines and the response away from f0
========================================

In a type-B integrator the follower Q2 drives the base line b of Q1. When b
lags node x, x must overshoot for Q1 to follow, so the integrator gains a
zero near the b pole. The landed circuit hung the highpass pin copy (16
Nx = 4 units, the area of Q1) on b1, which then carried about 0.75 pF
against 0.29 pF on b2, and its pole sat near 7 f0. Integrator 1's zero took
the lowpass and bandpass pins above the second-order response of their own
f0 and Q, and because that pole acts on a logarithmic voltage, two tones far
above f0 mixed into the passband.

1 Circuit
---------

The highpass copy now has its own base line bh, driven from x1 by a
follower of 64 units at the density of Q2, so that its Vbe equals Q1's and
the pin needs no other correction. b1 carries only Q1 and Q2, as b2 does.
The changes are listed in the table below.

==========================  ==========================  ==========================
Item                        Landed                      Now
==========================  ==========================  ==========================
load on b1                  Q1 and the highpass copy    Q1 only
Q2, Q3                      32 units 0.6 IB, 64 1.2 IB  36 units 0.6 IB, 72 1.2 IB
highpass copy               on b1                       on bh, follower 64 units
bandpass pin                npn copy of 90 units on c1  PMOS copy on m1a, 56.25u/1u
feedback branch of int. 1   40u/1u                      36.8u/1u (loss 0.08)
damping path lag            1 pF on d                   none
Q trim                      0.39 pF on c2               1.25 pF on c2
px1l                        2 IB                        2.2 IB
==========================  ==========================  ==========================

Moving the bandpass pin off c1 keeps the capacitor line of integrator 1 at
4.8 IB of collector current, so the base-current balance of design note 14
still holds within about 0.7/beta. The feedback branch, the damping path
and the Q trim are set in design note 24, which records why the faster
base line first broke the test mode.

2 Two-tone product against the b1 pole
--------------------------------------

Hand runs of the whole filter on the schematic at tt, with tones of 0.25 IB
at 800 kHz and 900 kHz into iin and the product read at 100 kHz at the
bandpass pin, give the figures below. The held-loop bandwidth is the -3 dB
frequency of v(b1)/i(x1) with both capacitor lines held, over f0.

===============================================  ==============  =============
Circuit                                          Product (dB)    Held loop
===============================================  ==============  =============
landed, highpass copy on b1                      -23.6           16.5 f0
highpass copy off b1, b1 at 0.3 IB (balanced)    -29.5           18.1 f0
highpass copy off b1, b1 at 0.6 IB               -38.6           18.4 f0
b1 at 0.73 IB (second follower of 8 units)       -41.4           19.3 f0
b1 at 1.07 IB (second follower of 28 units)      -46.8           15.9 f0
===============================================  ==============  =============

The product falls by about 10 dB for each doubling of the follower
current on b1, between the first and the second power of the b pole. The circuit keeps b1 at 0.6 IB. A faster b1 takes away
the lead that the counted centre and the highpass pin need (design
note 24), and the 0.73 IB case left the count at 0.978 of the AC centre on
the schematic, too close to the 0.97 limit once the extracted core moves
it. On the extracted core the same run of commit c7e53e1 reads -33.4,
-32.7 and -34.4 dB at tt, slow_cold and fast_hot. The integrator's b line
carries 154 fF of extracted wiring (``doc/layout.rst``), half again the
junction capacitance of Q1, which lowers the b pole by about a third.

3 Stopband
----------

The ac bench prints each pin at 5 f0 and 10 f0 beside the second-order
response of its own f0 and lp_q, and the worst excess over 0.1 to 10 f0.
The table gives hand runs on the schematic at tt, against the response of
the Q read at the bandpass centre.

=====================  ==========  ==========
Excess (dB)            Landed      Now
=====================  ==========  ==========
lowpass                9.3         5.0
bandpass               5.4         0.8
highpass peaking       1.5         0.2
=====================  ==========  ==========

The lowpass still stands above the second-order response at 10 f0. Its
path crosses both mirror lines, which lag about 3 degrees each at f0 and
put poles near 20 f0, and integrator 2's own b2 zero. Three attempts are
recorded:

1. A 1 pF plate on x2 brought integrator 2's local loop below its b2 pole
   and the lowpass excess to 2.4 dB, but made the test-mode damping 0.05
   more negative (-0.20 in all, from an AC fit in test mode), and the
   testmode bench counted into class-A limiting at 0.77 of the AC centre.
2. b1 at 1.07 IB gave 2.3 dB with the plate, and 4.4 dB without it, at
   the cost of the count (design note 24).
3. The circuit as it stands gives 5.0 dB on the schematic and 7.2 to
   7.6 dB on the extracted core (commit c7e53e1), and 6.4 to 7.4 dB at the
   10 kHz and 1 MHz settings.

4 In-loop poles
---------------

The stability bench prints the lag of each in-loop node behind the line
that drives it as a single pole over f0. The landed figures are those of
design note 13. The figures of this circuit are from ``signoff run
signoff/biquad.toml`` on commit c7e53e1, extracted core, tt.

The table gives each pole at the 10 kHz, 100 kHz and 1 MHz settings,
landed and now.

============================  ==========================  ==========================
Node                          Landed                      Now
============================  ==========================  ==========================
mirror line m1a               20.2, 18.6, 10.2 f0         18.1, 16.8, 9.4 f0
mirror line m2                19.9, 19.1, 10.4 f0         21.0, 20.6, 11.5 f0
lowpass copy collector lpx    28.5, 30.5, 28.5 f0         29.0, 30.3, 25.1 f0
damping copy collector d      16.0, 17.2, 18.3 f0         34.7, 41.0, 44.0 f0
============================  ==========================  ==========================

The damping collector no longer carries a deliberate lag, so its pole
moves well above f0. m1a now carries the bandpass branch as well and sits
a little lower. The local loops at x are read by the same bench (design
note 22): the margin is 57.7 degrees at worst over the three corners and
settings, against 47.85 degrees for the landed circuit, and the two
integrators now read within 1 degree of each other.
