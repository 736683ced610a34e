In-loop mirrors in strong inversion
===================================

The first PMOS mirrors of the lossless feedback and of the transfer into
integrator 2 were hv devices of 1.5u/6u. At 2 IB they sat in strong
inversion (gm VT/Id of 0.16 at 324 nA), so their poles grew with the square
root of IB while f0 grows with IB. The centre compressed to 0.58 of the IB
line at the 1 MHz setting, and at slow_cold the mirror and its cascode needed
more headroom than the supply leaves above node x.

Every in-loop mirror is now a 40u/1u device with a 40u/0.5u cascode
(gm VT/Id of 0.62 at 2 IB, 0.44 at the 1 MHz setting), and every NMOS
cascode of an npn collector is 20u/1u (0.51 at 4.6 uA). The transfer into
integrator 2 is a copy on the feedback line of integrator 1, so one mirror
less sits in the two-integrator loop. The stability bench prints the lag of
each in-loop node behind the capacitor line that drives it. The table gives
the figures of the sign-off run in the README (stability bench, tt,
extracted core), as the single pole that each lag stands for.

============================  ===========  ===========  ===========
Node                          16.2 nA      162 nA       1.62 uA
============================  ===========  ===========  ===========
mirror line m1a               20.2 f0      18.6 f0      10.2 f0
mirror line m2                19.9 f0      19.1 f0      10.4 f0
lowpass copy collector lpx    28.5 f0      30.5 f0      28.5 f0
damping copy collector d      16.0 f0      17.2 f0      18.3 f0
============================  ===========  ===========  ===========

The mirror poles stay near 20 f0 up to the 100 kHz setting and fall to
10 f0 at the 1 MHz setting, where the devices enter moderate inversion. The
plan's 60 f0 is not reached: a mirror line carries four gates of 40 um2,
and smaller gates would raise the pair mismatch above the 2.3 % of these
devices. Because the lag is a fixed fraction of f0 over two decades, it is
taken up by the trim and the centre of Q. The damping copy's collector
carries a deliberate lag (design note 19). The tuning bench reads a worst
ratio of 0.95 to 0.97 over the three corners, and the lowpass Q at each
setting from 10 kHz to 1 MHz stays within 0.68 to 0.71.
