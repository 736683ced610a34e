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

The table below is the sign-off table of one run of `bash .ci/run` in a
fresh clone (`signoff run signoff/biquad.toml`), worst over the corners tt,
slow_cold (ss, 2.375 V, 0 C) and fast_hot (ff, 2.625 V, 70 C). Every figure
is from the schematic: no block is drawn yet. A row reads "not measured"
when a run at one corner failed; the figures of its other corners are given
after the table.

| Row | Limit | Worst | Unit | Where | Bench | View | Status |
|---|---|---|---|---|---|---|---|
| function_typical | at least -1, at most 1 | -0.903 | dB | tt | function | schematic | met on the schematic |
| function | at least -1, at most 1 | -1.0355 | dB | slow_cold | function | schematic | missed on the schematic |
| bp_center_untrimmed | at least 80, at most 120 | 114.09 | kHz | fast_hot | ac | schematic | met on the schematic |
| bp_center_trimmed | at least 97, at most 103 | - | kHz | - | trim | - | not measured |
| tuning_linearity | at least 0.9, at most 1.1 | - |  | - | tuning | - | not measured |
| lp_q | at least 0.6364, at most 0.7778 | 0.73459 |  | fast_hot | ac | schematic | met on the schematic |
| lp_q_mismatch | at least 0.6364, at most 0.7778 | 0.75191 |  | tt sample 20 | ac | schematic | met on the schematic |
| lp_thd | at most 1 | 0.293 | % | slow_cold | thd | schematic | met on the schematic |
| npn_vce | at most 1.5 | - | V | - | vce | - | not measured |
| osc_start | at most 20 | - | periods | - | testmode | - | not measured |
| count_vs_ac | at least 0.97, at most 1.03 | - |  | - | testmode | - | not measured |
| power | at most 18 | 15.813 | uW | tt | power | schematic | met on the schematic |
| loop_stability | at least 45 | 48.45 | deg | tt | stability | schematic | met on the schematic |
| startup | at most 100 | 49.141 | us | slow_cold | startup | schematic | met on the schematic |
| model_agreement | at least 0.98, at most 1.02 | - |  | - | model | - | not measured |
| bp_dynamic_range | at least 50 | - | dB | - | model | - | not measured (stretch) |
| tuning_1khz_hot | at least 0.9, at most 1.1 | 1.1327 |  | fast_hot temp=70 | tuning | schematic | missed on the schematic (stretch) |
| counter_bench | at most 0 | 0 |  | tt | counter_tb | RTL | met |
| counter_bench_checks | at least 16 | 243 |  | tt | counter_tb | RTL | met |
| counter_reset | at most 0 | 0 |  | tt | counter_tb | RTL | met |
| counter_setup_slack | at least 0 | - | ns | - | counter_flow | - | not measured |
| counter_hold_slack | at least 0 | - | ns | - | counter_flow | - | not measured |
| counter_route | at most 0 | - |  | - | counter_flow | - | not measured |
| osc_start_mismatch | at most 20 | - | periods | - | testmode | - | not measured |
| count_vs_ac_mismatch | at least 0.97, at most 1.03 | - |  | - | testmode | - | not measured |

Rows with a failed corner, from the same run (schematic):

| Row | tt | slow_cold | fast_hot |
|---|---|---|---|
| bp_center_trimmed (kHz) | 99.70 (code 13) | 99.84 (code 19) | run stalled |
| npn_vce (V, at 2.625 V) | 1.18 | operating point failed | operating point failed |
| osc_start (periods) | 0.54 | 0.56 | run stalled |
| count_vs_ac | 0.973 | 0.972 | run stalled |
| tuning_linearity | 0.584 | operating point failed | 0.602 |
| osc_start_mismatch, 30 seeds at tt | 13 of 29 do not start, one run stalled | | |

The lowpass Q over 30 mismatch seeds has a sigma of 0.016 (0.69 to 0.75).

Only SIGNOFF PASS is signed off. The last line of the sign-off run is
currently SIGNOFF OPEN: every row and part still open is listed, with its
reason, in `signoff/pending`, which CI prints.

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
| `make layout` | draws the integrator and gain cell into `build/gds` with KLayout's Python module (`$PYTHON_EXE`) |
| `make crossing` | runs the short benches once at the crossing corners of `crossing/crossing.toml`, outside CI (`doc/crossing.rst`) |
| `make f5` | runs the trim at tt with the untrimmed centre placed at 82 and 120 kHz (`doc/f5-trim.rst`) |

## 4 Files

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE block a file: bias_bank, integrator, gain_cell, output_mirrors, comparator, and the top level biquad |
| `benches/` | ngspice decks and command benches, one per bench name of the limits |
| `layout/` | core.py, the KLayout script that draws the integrator and the gain cell from the kit's PCells |
| `rtl/`, `tb/` | freq_counter and its self-checking bench |
| `ennead/` | measurement, trim conversion and bench helpers (Python) |
| `tests/` | pytest cases; `tests/cases` holds the inputs written for them |
| `signoff/` | the sign-off configurations (biquad of kind models, core of kind analog), the locked limits and the pending list |
| `crossing/` | the configuration of the crossing corners, which CI does not run |
| `scripts/` | scripts of the runs recorded outside CI |
| `doc/` | datasheet, design review record and design notes |

## 5 Run time

The whole of `bash .ci/run` took 11 minutes of wall time on 8 cores, about
75 CPU minutes, in the fresh clone above. The CPU time of one run of each
bench at tt, taken with `time signoff sim` while the circuit was designed,
is below; the first-cut comparator was not yet in place for all but the
test-mode benches, which reran with it.

| Bench | CPU time of one tt run |
|---|---|
| ac | 6 s (30 mismatch seeds: 170 s) |
| tuning | 40 s |
| thd | 20 s |
| function | 110 s |
| vce | 30 s |
| testmode | 30 s (30 mismatch seeds: 13 min) |
| trim | 30 s |
| power | 15 s |
| stability | 8 s |
| startup | 17 s |
| counter_tb | 1 s |

A failed operating point or a stalled transient can take ngspice several
minutes before it gives up, which is most of the difference.
