Bandpass dynamic range below the stretch row
============================================

The model bench estimates the bandpass dynamic range at 41.2 dB at tt,
41.2 dB at slow_cold and 41.4 dB at fast_hot (extracted core), against the
50 dB stretch row. The noise over 30 to 300 kHz is 0.84 nA rms in the model
and 0.90 nA in a .noise run of the whole transistor filter at tt. The
largest signal at 1 % THD is 0.85 IB peak at the bandpass pin.

Sources
-------

The .noise run of the whole filter shares the noise power at the bandpass
pin over 30 to 300 kHz (tt, extracted core) as below.

.. list-table:: Noise power by block
   :header-rows: 1

   * - Block
     - Share
     - Largest devices
   * - bias bank
     - 47 %
     - b-line and c-line sinks 18 %, reference and trim 11 %, vbp line 8 %
   * - integrator 1
     - 16 %
     - extracted as one cell
   * - integrator 2
     - 15 %
     - extracted as one cell
   * - output mirrors
     - 13 %
     - m1a line 4 %, the other branches 2 % each
   * - gain cell
     - 10 %
     - extracted as one cell

No device holds more than 6 %. The sinks of the follower lines lead
because a sink's noise current moves the follower's Vbe, and Q1 or Q4
carries it at the ratio of its current to the follower's, 3.3 for the b
line. The lines of the reference and of vbp carry noise that every sink
and balance source shares.

Cause
-----

Every device in the signal path of a class-A log-domain filter adds about
the shot noise of its current, and the filter's bandwidth grows with IB
over C. At a given centre the noise current grows as IB / sqrt(C), and the
largest signal as IB, so the dynamic range rises only with the integrating
capacitance, 3 dB for each doubling at twice the current. The 9 dB that are
missing need about eight times the 10 pF of each integrator and eight times
the supply current, near 100 uW against the 18 uW row.

The largest signal is set by distortion of second order, not by the
class-A limit near 2 IB. The poles of the mirrors and cascodes move with
the current they carry, so the THD grows with the amplitude (0.79 % at
0.71 IB and 1.79 % at 1.29 IB at the pin, the two tones of the ``model``
bench at tt, extracted core). The model, whose every lag moves with its
current, gives a little over half the transistors' THD at the same
amplitude.

What was weighed
----------------

- Four times the current in the vbp line and in the reference and trim
  bank would cut their share by three quarters, about 0.8 dB in all, for
  2.4 uW more at tt. The trim, start-up and tuning rows would have to be
  run again for under a tenth of the gap, and it was not made.
- Source resistors under the follower sinks would trade their noise for
  the resistors' own, 0.3 dB for about 1 MOhm each and 0.1 to 0.2 V of
  headroom at slow_cold. Not made.
- Twice the follower current in each integrator would halve the sinks'
  share, about 0.8 dB, but changes the drawn integrator and its base
  current balance. Not made.

The row is a stretch row and is printed at every corner. It stays unmet.
