# ennead-biquad

ennead-biquad is a log-domain current-mode biquad on IHP SG13G2, the channel
filter of a wake-up receiver. It takes one input current and gives lowpass,
bandpass and highpass output currents at once. A PTAT bias current tunes the
bandpass centre from 10 kHz to 1 MHz, and at the 100 kHz setting (IB = 162 nA
at 27 C) the filter draws under 18 uW from 2.5 V. The centre is trimmed once
through a test mode in which the loop oscillates and a SystemVerilog counter
measures it.

## 1 Block diagram

The two type-B integrators form a loop whose damping is an npn copy of the
first integrator's capacitor node. The pins carry signal current only.

```
                 +---------------------- damping copy, k = 101/64 ---------------+
                 |        (test mode: 1/20 positive copy instead)                |
                 v                                                               |
 iin --->( x1 sum: HP )---> integrator 1 ---- V ----> mirror ---> integrator 2 ---+--> LP
                 ^           (Q1..Q4, 10 pF)    |                  (Q1..Q4, 10 pF)|
                 |                              +--> gain cell ---> ibp           |
                 +------------------ lowpass copy ------------------------------ +
   ihp <--- Q1 copy less feedback copy                 ilp <--- lowpass copy

 ibias (PTAT) ---> bias bank (5-bit trim) ---> every IB of the filter, vcr, cascode gates
 comp_en ---> comparator on the bandpass copy ---> comp_out ---> freq_counter (tester)
```

## 2 Results

Each figure below comes from one run of `signoff run signoff/biquad.toml` on
the schematic (no block is drawn yet), worst over the corners tt, slow_cold
(ss, 2.375 V, 0 C) and fast_hot (ff, 2.625 V, 70 C) unless a corner is named.
RESULTS_PENDING_RUN

Only SIGNOFF PASS is signed off. The last line of the sign-off run is
currently SIGNOFF OPEN: the rows and parts still open are listed, with their
reasons, in `signoff/pending`, which CI prints.

## 3 Set-up and use

The project needs the tools of this machine kind: ngspice 45 with the IHP
SG13G2 models under `$PDK_ROOT`, Icarus Verilog, Python 3.11 with numpy and
pytest, and `signoff`, the project's sign-off tool, which judges every row of
the specification. These two commands do all the set-up on a fresh machine of
that kind:

| Command | What it does |
|---|---|
| `bash .ci/run` | installs what the project uses, builds the counter, runs pytest, then `signoff run` on every configuration in `signoff/` |
| `make typical` | builds the counter and runs the three-tone function bench at tt |

## 4 Files

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE block a file: bias_bank, integrator, gain_cell, output_mirrors, comparator, and the top level biquad |
| `benches/` | ngspice decks and command benches, one per bench name of the limits |
| `rtl/`, `tb/` | freq_counter and its self-checking bench |
| `ennead/` | measurement, trim conversion and bench helpers (Python) |
| `tests/` | pytest cases; `tests/cases` holds the inputs written for them |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review record and design notes |

## 5 Run time

CPU_TABLE
