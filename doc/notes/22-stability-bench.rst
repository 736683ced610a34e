Stability bench
===============

Each integrator holds its node x at two Vbe through a local loop: the
follower Q2 drives the base line b, and Q1 draws from x the current that b
sets. The stability bench reads this loop at both integrators from the
closed-loop response of a current into x to the voltage on b. At low
frequency the response is 1/gm of Q1, about VT/2IB (80 kOhm at the 100 kHz
setting), and a loop of low margin shows as a peak above that value.

1 Reading the loop
------------------

For the loop sweeps both capacitor lines are held in AC by 1 F (chold1 on
xdut.c1, chold2 on xdut.c2). The holding capacitors are bench elements
outside the cells and are 1e-30 F during the filter sweep. With c1 and c2
held, the two-integrator loop and every copy on the capacitor lines stand
still, and only the loop Q1-Q2 is left at each x node. The test current
enters the input pin iin for integrator 1 and xdut.x2 for integrator 2, and
the bench reads v(xdut.b1) or v(xdut.b2).

The response is divided by its value at 100 Hz, and the peak is searched
over the whole sweep, 100 Hz to 1 GHz at 40 points a decade, with a
parabola through the three points around it. The peak Mp is converted to
the margin of an integrator-and-pole loop whose closed loop peaks by the
same ratio, through its damping z:

- Mp = 1 / (2 z sqrt(1 - z^2)) for z below 1/sqrt(2)
- margin = atan(2 z / sqrt(sqrt(1 + 4 z^4) - 2 z^2))

A response with no peak gives 65.53 degrees, the margin at z = 1/sqrt(2),
and the bench states that this figure is a lower bound. phase_margin_deg
is the worst of the six loop figures, both integrators at the 10 kHz,
100 kHz and 1 MHz settings (ibset 16.2n, 162n and 1.62u). The conversion
is ennead/stability.py, tested against analytic loops of 35 to 75 degrees.

The bench also prints the margin at the crossing of the loop gain. Because
the test current enters the node that Q1's collector drives and the
response is read at Q1's base, the closed loop is (1/gm) T / (1 + T)
exactly, and the return ratio T is rebuilt from the normalized response r
as r / (1 - r). The plate from x to b (design note 15) adds phase lead near
the crossing, so the loop gain's phase dips below the crossing and recovers
at it. The crossing margin therefore reads 10 to 18 degrees above the
margin that the peak implies. The row takes the peak, which is what the
filter response shows.

The filter sweep is run first at each setting, unheld, and gives the
bandpass centre, the damping phase and the lag of each in-loop node. These
are now read at the fitted centre by interpolation rather than at the
nearest sample, so they differ from the figures of design note 13 in the
last digit. The bench first solved with KLU, which failed the operating
point at one setting once the base lines changed (design note 23), so it
uses the default solver.

2 What the earlier bench could not read
---------------------------------------

The earlier bench took its reference at the sample nearest 10 f0 and
searched for the peak only from 10 f0 up, with c1 and c2 free. The
reference sample lay inside the search window whenever it fell at or above
10 f0, so the ratio was at least 1, and it was read as the closed-loop Q.
The figure then could not exceed 51.83 degrees (Q = 1). The peak of the
loop at x1 lies near 6.5 f0, outside that window. At tt on the circuit of
the figures below (commit 0c85bb1, before the bench was rebuilt) it printed
51.83 degrees for both integrators at the 100 kHz and 1 MHz settings, and
54.14 and 52.48 degrees at the 10 kHz setting, which the code allows only
when the nearest sample lies just below 10 f0.

Note that the closed-loop peak is not the Q of the two poles. A peak of
1.2077 belongs to a two-pole loop of Q 1.07 and 49.2 degrees. Reading the
peak itself as Q gives 44.4 degrees for the same response, about 5 degrees
low near 45 degrees.

3 Figures
---------

The figures below are from ``signoff sim signoff/biquad.toml stability
--corner X`` on commit eaa419f, with the integrator and the gain cell
simulated from their extracted layout and the other blocks from the
schematic. The first table gives the margin from the closed-loop peak, in
degrees.

=========  ============  ======  =========  ========
Setting    Loop          tt      slow_cold  fast_hot
=========  ============  ======  =========  ========
10 kHz     integrator 1  49.52   49.63      49.53
10 kHz     integrator 2  59.14   59.13      59.22
100 kHz    integrator 1  49.24   49.37      49.21
100 kHz    integrator 2  58.97   58.96      59.07
1 MHz      integrator 1  48.02   48.31      47.85
1 MHz      integrator 2  60.06   60.02      60.13
=========  ============  ======  =========  ========

The worst figure, phase_margin_deg, is 48.02 degrees at tt, 48.31 at
slow_cold and 47.85 at fast_hot, each at the 1 MHz setting on integrator 1.
The peak of integrator 1's loop is 1.20 to 1.24 times its low-frequency
value and lies at 6.4 to 6.7 f0. Integrator 2 peaks by 1.03 to 1.04 near
6 to 7 f0.

The margin at the crossing of the rebuilt loop gain is given in the next
table, in degrees.

=========  ============  ======  =========  ========
Setting    Loop          tt      slow_cold  fast_hot
=========  ============  ======  =========  ========
10 kHz     integrator 1  59.11   59.31      59.00
10 kHz     integrator 2  75.27   75.11      75.51
100 kHz    integrator 1  58.78   59.04      58.65
100 kHz    integrator 2  75.85   75.75      75.98
1 MHz      integrator 1  57.82   58.57      57.38
1 MHz      integrator 2  78.17   78.02      78.33
=========  ============  ======  =========  ========

The three runs took 36 s at tt and 45 s at slow_cold and at fast_hot, wall
time including the model load and extraction, on a machine shared with
other simulations.

4 Sensitivity to the base line
------------------------------

A scratch copy of the tt deck of the same run, with 0.2 pF added from
xdut.b1 to ground and run by hand with ngspice, checks that the figure
follows the load on the base line. The table gives the margin from the peak
in degrees, tt, before and after.

=========  ============  =========  ============
Setting    Loop          As drawn   0.2 pF on b1
=========  ============  =========  ============
10 kHz     integrator 1  49.52      46.75
100 kHz    integrator 1  49.24      46.47
1 MHz      integrator 1  48.02      45.46
100 kHz    integrator 2  58.97      59.00
=========  ============  =========  ============

Integrator 1 loses about 2.7 degrees and its peak grows from 1.208 to 1.273
at the 100 kHz setting, while integrator 2 does not move. Integrator 1
reads about 10 degrees below integrator 2 at every corner and setting. The
main difference between the two loops is the highpass pin copy, whose 16
Nx = 4 units hang on b1 and load it, so a lighter b1 should bring
integrator 1 toward integrator 2.
