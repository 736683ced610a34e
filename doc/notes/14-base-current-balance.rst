Integrator loss from base currents
==================================

The bandpass output of the first cut read -30 to -32 dB at f0/100 against
-37 dB for a lossless loop. The capacitor line of integrator 1 carried the
base currents of 383 unit areas and its base line those of 128, while the
followers Q2 and Q3 ran at equal density with Q3 at half the area. The base
current of the capacitor line then adds to Q3's current in proportion to
the signal, a loss near 14/beta in integrator 1 and 7/beta in integrator 2.
With beta from 320 at slow_cold to 660 at fast_hot this is 2 to 4.5 %,
which moves Q and the test-mode damping with the corner.

The loss cancels when both followers run at equal density and the base
lines carry unit areas in the ratio of the follower areas. Q3 now has 64
units and Q2 32, the capacitor sink is twice the base sink, and each
capacitor line carries twice the unit area of its base line (244 against
128 in integrator 1, 128 against 64 in integrator 2). The transfer into
integrator 2 and the lowpass pin are PMOS copies, so no further npn copy
sits on either capacitor line. The Q4 collectors are cascoded to the level
of x, so Q1 and Q4 see the same Early voltage.

The ac bench prints both losses on the extracted core (sign-off run of the
README).

===========  ===========  ===========  =========================
Corner       Loss 1 (%)   Loss 2 (%)   Bandpass at f0/100 (dB)
===========  ===========  ===========  =========================
tt           0.003        0.069        -36.78
slow_cold    0.003        0.100        -36.73
fast_hot     0.023        0.078        -36.79
===========  ===========  ===========  =========================

Node c1 still carries 116 more units than c2, about 0.39 pF of junction,
which raised Q by 2 %. A 0.39 pF cap_cmim plate on c2 in the gain cell
balances it.
