Highpass peaking at 1 MHz
=========================

With the base currents balanced, Q2 carries only 0.6 IB, and the pole of
the base line b near 16 f0 set the local loop at x. The loop kept a phase
margin of 52 degrees, but its closed-loop peak fell at 10 to 12 f0, and the
highpass pin read +1.2 dB at 1 MHz at tt on the extracted core.

A cap_cmim plate of 0.2 pF from x to b lets b follow x above the b pole.
The highpass gain at 1 MHz in the function bench is now +0.13 dB at tt,
-0.69 dB at slow_cold and +0.83 dB at fast_hot (sign-off run of the README,
extracted core). A 0.3 pF plate had over-damped the loop (-1.36 dB at
slow_cold in an ac run). The highpass
response falls by about 5 dB at 1.5 MHz, so 1 MHz at the 100 kHz setting is
near the end of the usable highpass band.
