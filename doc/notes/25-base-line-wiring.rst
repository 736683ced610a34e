Highpass peaking and the wiring of the base line
================================================

The highpass pin is a copy of Q1 in integrator 1, taken through the
follower on bh, so it carries the closed-loop response of the local loop
at x1. That loop runs from x through the follower Q2 to the base line b and
back through Q1, and the pole of b sets its margin. On the schematic the
highpass pin peaked 0.2 dB over the second-order response of its own f0 and
Q near 7 f0. On the extracted core of commit c4399ef it peaked 0.61 to
0.64 dB, against a limit of 0.5 dB, because b carried 154 fF of wiring,
half again the junction capacitance of Q1.

1 Attempts
----------

Hand runs of the ac deck on the whole filter at tt, with the extracted
integrator and gain cell of that commit and caps added in the top level,
gave the highpass excess below. The held-loop peak is the peak of
v(b1)/i(x1) with both capacitor lines held, over its value at 1 kHz.

==========================================  ===============  ==============
Change                                      Highpass excess  Held-loop peak
==========================================  ===============  ==============
none                                        0.64 dB          1.056 at 6.1 f0
x1 to b1 plate 50 fF larger                 0.64 dB          1.053 at 5.9 f0
x1 to b1 plate 100 fF larger                0.64 dB          1.050 at 5.6 f0
50 fF more on bh                            0.51 dB          1.058 at 6.1 f0
70 fF less on bh                            0.83 dB          1.054 at 6.1 f0
100 fF less on x1                           0.71 dB          1.064 at 6.7 f0
75 fF less on b1                            0.09 dB          1.032 at 5.6 f0
==========================================  ===============  ==============

1. A larger lead plate from x to b only moves the peak lower, because it
   acts above the b pole, where the loop has already crossed over.
2. A slower bh line would hide the peak behind a pole in the pin's own
   path and leave the loop as it was. Twice the follower current on bh
   halves the pin current instead, because the follower must run at the
   density of Q2 for the copy to equal Q1.
3. Less capacitance on b1 removes the cause. The integrator layout was
   redrawn to carry b on minimum tracks, a short spine beside the array
   and one shared track for each pair of Q1 rows (``doc/layout.rst``).
   The extracted wiring of b fell from 154 fF to 105 fF. About 49 fF of
   the rest lies in the metal of the PCells.

2 Result
--------

The clean-clone CI run of commit 0f9bb86 (``signoff run
signoff/biquad.toml``, extracted core, three corners) gives the figures
below against the clean-clone run of commit 433c9ca, which had the previous
core.

=============================  ===================  ===================
Figure                         b at 154 fF          b at 105 fF
=============================  ===================  ===================
hp_peaking                     0.61 to 0.64 dB      0.25 to 0.34 dB
stopband_excess (lowpass)      7.2 to 7.6 dB        6.3 to 6.8 dB
twotone_product                -34.4 to -32.7 dB    -36.0 to -34.0 dB
loop_stability                 57.7 degrees         58.6 degrees
count_vs_ac                    0.980 to 0.983       0.976 to 0.980
function, slow_cold            -0.59 dB             -0.89 dB
=============================  ===================  ===================

The faster b line gives integrator 1 a little less lag at f0, so the
test-mode oscillation grows faster (1.18 a period at tt against 1.13) and
the count falls 0.3 % further below the AC centre. The count ratio of the
trim, r, is set again to 0.978 from the testmode bench at tt.

The function bench reads the highpass pin at 1 MHz, which is 11 f0 at
slow_cold. The peaking that used to lift that point is gone, and the pole
of the follower line bh, near 27 f0, now sets the highpass gain there, so
the row keeps 0.11 dB to its limit at slow_cold. A faster bh would need a
larger follower at the density of Q2 and a redrawn gain cell, which has
not been tried.
