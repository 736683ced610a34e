=================================================
ennead-biquad: real-number model
=================================================

1. Design
=========

``model/biquad_model.sv`` is a real-number SystemVerilog model of the two
integrator loop. Currents are in amperes and time in seconds, and the model
steps its own state equations with a fixed step (``STEP``, 500 steps a
period at the centre) by fourth-order Runge-Kutta. Each integrator state s
follows its input sum, and its output current y is s through the
integrator's excess phase::

    ds1/dt = W1 (iin + n1 - d(y1) - f(y2) - EPS1 s1)
    ds2/dt = W2 (y1 + n2 - EPS2 s2)
    y      = s / (1 + s T)       for a lag  (T > 0)
    y      = s + |T| ds/dt       for a lead (T < 0)

The damping d(y1) is K_D y1 through the lag TAU_D, and in test mode the
test branch K_T y1 through TAU_T takes its place. The lowpass feedback f(y2)
is K_F y2 through TAU_F. The pins are ibp = G_BP y1, ilp = G_LP y2 and
ihp = G_HP times the x1 sum, each through its own lag. ``comp`` is high
while y1 is positive, which is the comparator's decision on the bandpass
line after its null.

Every current in Q1 and Q4 is 2 IB plus its signal, and none can fall below
zero. The states and the x1 sum are clipped there, which is the class-A
limit of the filter. Every lag is the pole of a device in weak inversion,
whose transconductance follows the current it carries, so each lag's rate
is scaled by that current over its rest value. The moving poles are the
filter's main source of distortion below the class-A limit.

``TUNE`` scales every rate and the bias with IB, so one set of parameters
covers a tuning sweep. The noise sources n1 and n2 are white, with the
densities ``NOISE_X1`` and ``NOISE_X2``, and are on with ``+model_noise``.

2. Parameters from block runs
=============================

The command bench ``model`` (``benches/model.py``) takes every parameter
from AC and noise runs of the five cells at the same corner, with the
filter's outer loop open. The loop is opened in two ways, each between two
cells, so no cell is edited.

- At ``lpx`` the lowpass copy is parted from the cascode that returns it to
  x1. A 1 GH choke keeps the closed loop's operating point, and 1 F through
  the cascode's source resistance takes the copy's AC current to ground, so
  the copy's collector swings as it does in the filter. Without that
  resistance the Miller share of the copy's collector-base capacitance left
  c2, and integrator 2 read 1 % fast.
- At ``c2`` the copy's bases are parted from integrator 2 and driven alone.
  This run gives the cascode's transfer into x1 and its source resistance.

0 V sources at the cell ports read the two states (the Q4 collectors), the
lowpass copy, and the copy that is parked on the collector rail ``vcr``:
the test branch in normal mode and the damping in test mode, each as it
would reach x1. From these, at the centre that the open-loop transfers give
when closed:

.. list-table:: Parameters and where they come from
   :header-rows: 1

   * - Parameter
     - Taken from
     - tt, extracted core
   * - W1, T1
     - (1/y1 - damping) at the centre, loss at the low end of the sweep
     - 6.814e5 rad/s, lead 87 ns
   * - W2, T2
     - y1/y2 at the centre, the transfer mirror included
     - 6.375e5 rad/s, lag 53 ns
   * - EPS1, EPS2
     - the same ratios at 1 kHz
     - 0.0024, 0.0007
   * - K_D, TAU_D
     - damping parked on vcr in test mode, over y1
     - 1.395, 64 ns (2.40 degrees)
   * - K_T, TAU_T
     - test branch parked on vcr in normal mode, over y1
     - -0.0685, 51 ns
   * - K_F
     - lowpass copy over y2, times the cascode's transfer
     - 0.998 (0.05 degrees, left out)
   * - G_BP, G_LP, G_HP
     - pin currents over y1, y2 and the x1 sum
     - -1.395, 1.001, -0.948
   * - NOISE_X1, NOISE_X2
     - .noise at the pins and states, section 4
     - 1.80 and 1.32 pA/rtHz

A lag shorter than two steps would make the step unstable and is left out
of the model. Such a lag is under 0.6 degrees at the centre. This holds for
the integrators too, whose unity-gain frequency is then read again without
the lag. The loop opened at c2 first runs with a 100 TOhm solver shunt and every
other open-loop response deck with the 1 TOhm of the sign-off options, and
each runs again with the other shunt if it finds no operating point (the
open-loop noise decks use 1 TOhm and are not run again): the loop
opened at c2 found none at slow_cold with 1 TOhm, and the test-mode loop
none at tt with 100 TOhm. These decks switch off ngspice's transient
operating point, which ran past 20 minutes on the loop opened at c2 of the
redrawn core at tt before the other shunt was tried. The bench
prints every parameter and the phase of every path at the centre, so the
excess phases of design review F8 are read from each run.

The bench then runs the model in Icarus (``tb/biquad_model_sweep.sv``):
an AC sweep by 23 tones from 0.85 to 1.18 times the centre, the test mode
with ``freq_counter`` counting ``comp``, a distortion sweep at the centre
and a 1.5 ms noise record. In the same run it simulates the whole transistor
filter at that corner, for its bandpass centre, its output noise and two
tones. No parameter of the model comes from these whole-filter runs.

3. Agreement
============

The figures below are from the model bench at each corner, with the
integrator and the gain cell extracted (``signoff sim signoff/biquad.toml
model --corner C`` on the final tree).

.. list-table:: Bandpass centre, 100 kHz setting
   :header-rows: 1

   * - Corner
     - Model (kHz)
     - Transistors (kHz)
     - model.f0_ratio
     - Model count over model centre
   * - tt
     - 103.84
     - 103.74
     - 1.0010
     - 1.0098
   * - slow_cold
     - 95.92
     - 95.87
     - 1.0006
     - 1.0097
   * - fast_hot
     - 113.18
     - 113.02
     - 1.0014
     - 1.0084

The model's counted frequency in test mode sits 0.8 to 1.0 % above its own
bandpass centre, as the transistors' count sits 0.4 to 1.0 % above theirs
(``testmode`` bench), because the damping lag moves the bandpass peak and
not the oscillation.

Across the tuning range (section 5) f0_ratio reads 0.9997 at 10 kHz and
1.0105 at 1 MHz. At 1 MHz the lowpass pin lags 6.7 degrees and integrator
2 4.4 degrees, and first-order lags fitted at the centre leave 1 % of the
centre's slope.

4. Noise and dynamic range
==========================

ngspice has no transient noise, so the noise is an estimate from .noise.
Four .noise runs of the open loop give the noise at y1, y2, the lowpass
copy and the bandpass pin. n1 is the bandpass pin's noise referred to x1,
because the bias lines feed x1 and the pin's balance source alike and their
noise partly cancels at the pin. n2 is what is left at y2 once the copied
noise of y1 is taken away, with the shot noise of each Q4 counted where it
goes. The model's 1.5 ms record is integrated over 30 to 300 kHz.

.. list-table:: Bandpass output noise, 30 to 300 kHz, tt, extracted core
   :header-rows: 1

   * - Source of the figure
     - Noise (nA rms)
   * - model with the .noise densities
     - 0.843
   * - .noise of the whole transistor filter (a check, not a parameter)
     - 0.901

The largest bandpass signal is taken at 1 % THD. The model's moving poles
give a little over half the transistors' distortion (1.28 IB at 1 % in the
model, where the transistors read 1.79 %), so the bench finds the
transistors' 1 % point from two tones, the model's limit and the amplitude
that a THD in proportion to the amplitude predicts, and interpolates
between them in log. The dynamic range is that signal
(0.85 IB peak at tt) over the model's noise: 41.2 dB at tt, 41.2 dB at
slow_cold and 41.4 dB at fast_hot against the 50 dB stretch row. Design note 21 names the sources and gives the reason
why 50 dB is out of reach at this power.

5. Tuning sweep and records
===========================

``make model_records`` runs the model bench at tt from the 10 kHz to the
1 MHz setting in half decades and writes ``build/model_records/records.txt``.
It runs outside CI. The table below is from that run, on the final tree.

.. list-table:: Model across the tuning range, tt, extracted core
   :header-rows: 1

   * - Setting (IB at 27 C)
     - Model centre (kHz)
     - Transistor centre (kHz)
     - f0_ratio
     - Model noise (nA)
     - .noise of the filter (nA)
     - Dynamic range (dB)
   * - 16.2 nA
     - 10.621
     - 10.624
     - 0.9997
     - 0.088
     - 0.097
     - 40.6
   * - 51.2 nA
     - 33.138
     - 33.133
     - 1.0002
     - 0.275
     - 0.300
     - 40.9
   * - 162 nA
     - 103.84
     - 103.74
     - 1.0010
     - 0.843
     - 0.901
     - 41.2
   * - 512 nA
     - 324.84
     - 323.94
     - 1.0028
     - 2.49
     - 2.63
     - 41.8
   * - 1.62 uA
     - 999.3
     - 988.9
     - 1.0105
     - 7.22
     - 7.60
     - 41.9

The model follows the transistors within 0.3 % up to the 512 nA setting.
The model's own 1 % THD point falls from 1.3 IB to 0.66 IB at 1 MHz, where
the transistors read 0.78 IB, so there the model distorts more than the
transistors. The dynamic range moves by 1.3 dB over two decades, as
expected of a class-A log-domain filter whose noise and signal both follow
IB.

6. Testbench
============

``tb/biquad_model_tb.sv`` runs the model with parameters of a lossless loop
and checks the bandpass centre (0.5 %), the bandpass gain at the centre
(0.5 %), the lowpass Q (1 %), that a 4 IB tone clips, and the test-mode
count of eight periods (1 %), against the values that the parameters give.
It prints ``failures = N`` and ``make model_tb`` fails unless N is 0.
``tests/test_model.py`` runs it, and runs it again with a wrong expected
centre, Q and gain, each of which must fail.
