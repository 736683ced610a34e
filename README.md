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
first integrator's capacitor node. Every positive copy comes from a
cascoded PMOS mirror in weak inversion.

```
                 +------------ damping copy of c1, k = 90/64, sunk through a cascode ------------+
                 |    (test mode: only the net current is steered, and a 1/15 positive copy      |
                 |     of the feedback line takes its place on x1)                               |
                 v                                                                               |
 iin --->( x1 sum: HP )---> integrator 1 --c1--+-------------------------------------------------+
                 ^   |       (Q1..Q4, 10 pF)    |
                 |   |                          +--> Q4 --> feedback mirror m1a --+--> x1 (0.937, loss 0.063)
                 |   |                          |                                 +--> ibp (90/64)
                 |   |                          |                                 +--> comparator feed
                 |   |                          +--> transfer copy --> mirror m1t (80u/2u) --> x2
                 |   |                                                                          |
                 |   +--> follower --> bh --> Q1 copy, less the m1a copy --> ihp                v
                 |                                                           integrator 2 --c2--+
                 |                                                         (Q1..Q4, 10 pF)      |
                 |                             feedback mirror m2 --> x2, ilp  <-- Q4 <---------+
                 +------------------ lowpass copy of c2 (npn, cascoded) <-----------------------+

 ibias (PTAT) ---> bias bank (5-bit trim) ---> every IB of the filter, vcr, cascode gates
 comp_en ---> comparator with offset null (held by test) ---> comp_out ---> freq_counter (tester)
```

## 2 Results

The table below comes from the clean-clone run of `bash .ci/run` on commit
fdfcc87 (section 5), whose `signoff run signoff/biquad.toml` took the worst
figure over the corners tt, slow_cold (ss, 2.375 V, 0 C) and fast_hot (ff,
2.625 V, 70 C). The integrator and the gain cell are simulated from their
extracted layout and the other blocks from the schematic; the column View
says "extracted core". The model is described in `doc/model.rst`. The
counter_flow rows place and route the counter with OpenROAD-flow-scripts at
its own slow and fast corners (`doc/counter_flow.rst`). `signoff run
signoff/core.toml` signs the drawn cells alone.

| Row | Limit | Worst | Unit | Where | Bench | View | Status |
|---|---|---|---|---|---|---|---|
| function_typical | -1 to 1 | -0.4277 | dB | tt | function | extracted core | met |
| function | -1 to 1 | -0.8146 to -0.1477 | dB | slow_cold | function | extracted core | met |
| bp_center_untrimmed | 80 to 120 | 84.466 to 99.994 | kHz | slow_cold | ac | extracted core | met |
| bp_center_trimmed | 97 to 103 | 99.516 to 99.994 | kHz | slow_cold | trim | extracted core | met |
| tuning_linearity | 0.9 to 1.1 | 0.9498 | | fast_hot | tuning | extracted core | met |
| lp_q | 0.6364 to 0.7778 | 0.7009 to 0.7231 | | slow_cold, fast_hot | ac | extracted core | met |
| lp_q_mismatch | 0.6364 to 0.7778 | 0.678 to 0.739 | | tt, 30 seeds | ac | extracted core | met |
| lp_thd | at most 1 | 0.364 | % | slow_cold | thd | extracted core | met |
| npn_vce | at most 1.5 | 1.3352 | V | slow_cold vdd=2.625 | vce | extracted core | met |
| osc_start | at most 20 | 1.004 | periods | slow_cold | testmode | extracted core | met |
| count_vs_ac | 0.97 to 1.03 | 0.9781 to 0.9791 | | fast_hot, tt | testmode | extracted core | met |
| power | at most 18 | 13.969 | uW | tt | power | extracted core | met |
| loop_stability | at least 45 | 58.78 | deg | slow_cold | stability | extracted core | met |
| startup | at most 100 | 53.926 | us | slow_cold | startup | extracted core | met |
| model_agreement | 0.98 to 1.02 | 0.9820 to 0.9841 | | fast_hot, slow_cold | model | model against extracted core | met |
| bp_dynamic_range | at least 50 | 34.927 | dB | fast_hot | model | model noise, extracted-core THD | missed (stretch) |
| tuning_1khz_hot | 0.9 to 1.1 | 1.084 | | fast_hot, 70 C | tuning | extracted core | met (stretch) |
| counter_bench | at most 0 | 0 | | tt | counter_tb | RTL | met |
| counter_bench_checks | at least 16 | 243 | | tt | counter_tb | RTL | met |
| counter_reset | at most 0 | 0 | | tt | counter_tb | RTL | met |
| counter_setup_slack | at least 0 | 9.646 | ns | slow | counter_flow | routed layout | met |
| counter_hold_slack | at least 0 | 0.134 | ns | fast | counter_flow | routed layout | met |
| counter_route | at most 0 | 0 | | - | counter_flow | routed layout | met |

The project adds rows of its own in `signoff/biquad.toml`, listed below.

| Row | Limit | Worst | Unit | Where | Bench | View | Status |
|---|---|---|---|---|---|---|---|
| stopband_excess | at most 3 | 6.7523 (lowpass) | dB | slow_cold | ac | extracted core | missed |
| hp_peaking | at most 0.5 | 0.3701 | dB | slow_cold | ac | extracted core | met |
| twotone_product | at most -40 | -34.1141 | dB | slow_cold | twotone | extracted core | missed |
| lp_q_3sigma | 0.6364 to 0.7778 | 0.667 to 0.762 (mean +-3 sigma) | | tt, 30 seeds | ac | extracted core | met |
| osc_start_mismatch | at most 20 | 8 of 30 seeds do not start | periods | tt, 30 seeds | testmode | extracted core | missed |
| count_vs_ac_mismatch | 0.97 to 1.03 | 10 of 30 seeds inside | | tt | testmode | extracted core | missed |
| comparator_offset | -0.01 to 0.01 | -0.0090 to 0.0084 (mean +-3 sigma) | IB | tt, 30 seeds | comparator | schematic | met |
| comparator_hysteresis | at most 0.02 | 0.0047768 | IB | slow_cold | comparator | schematic | met |
| comparator_delay | at most 0.2 | 0.1893 | us | slow_cold | comparator | schematic | met |
| decision_offset | -0.01 to 0.01 | -0.0169 to 0.0258 (mean +-3 sigma) | IB | tt, 30 seeds | testmode | extracted core | missed |
| headroom_main | at least 0.15 | 0.1229 | V | fast_hot | headroom | extracted core | missed |
| headroom_cascode | at least 0.1 | 0.0838 | V | fast_hot | headroom | extracted core | missed |
| startup_final_state | at most 0.02 | 0.00001 | IB | tt, slow_cold, fast_hot | startup | extracted core | met |

The highpass peaking is met since the integrator's base line b was redrawn
with 105 fF of wiring in place of 154 fF (`doc/notes/25-base-line-wiring.rst`).
The lowpass pin still stands above the second-order response of its own
f0 and Q near 10 f0, because its path crosses both mirror lines, and the
two-tone product is set by the pole of the base line b1 and the wiring
left on it (`doc/notes/23-base-lines.rst`). A faster b1 reached -46 dB
on the schematic but took the lead that the test mode and the counted
centre need (`doc/notes/24-test-mode-after-base-lines.rst`). With the
highpass peaking gone, the highpass pin at 1 MHz leaves the function row
0.19 dB inside its limit at slow_cold. The transfer into integrator 2 has
its own Q4 copy and mirror line, so the lowpass Q over mismatch reads
0.667 to 0.762 at mean +- 3 sigma (`doc/notes/29-lowpass-q-spread.rst`).
Both test-mode mismatch rows miss because the random loss of the two
integrators is as large as the test-mode damping, which reads -0.075 on
the nominal part at tt and -0.068 on average over the 30 seeds. Of the 30
seeds 22 start within 20 periods and 10 count within 3 % of their AC
centre; section 6 of `doc/datasheet.rst` sorts the others by cause (net
damping, class-A limiting, integrator 2's loss; see also
`doc/notes/18-test-damping-spread.rst` and
`doc/notes/20-count-against-ac-over-mismatch.rst`). The comparator now
takes the bandpass state, which cut the move of its decision point when
test rises from 0.127 IB to 0.0071 IB at one sigma, still 0.026 IB at three
sigma against 0.01 IB (`doc/notes/28-decision-point.rst`). The replica
cascode bias keeps every in-loop PMOS saturated at every setting, trim code
and corner, but at fast_hot at the 16.2 nA setting the main device has
0.123 V and the cascode 0.084 V over its saturation voltage against the
project's 0.15 V and 0.1 V (`doc/notes/26-cascode-bias-replica.rst`). The dynamic range
stays below its stretch row, because the noise of a class-A log-domain
filter falls only with its capacitance (`doc/notes/21-dynamic-range.rst`).

Each planted fault below is a patch that `signoff run` applies to a copy of
the project, and each must make its row fail. All four were caught in the
clean-clone CI run of section 5.

| Patch in `tests/faults/` | Configuration | Caught by |
|---|---|---|
| counter_glitch_filter | biquad | counter_bench, 4 failures (RTL) |
| test_branch_open | biquad | osc_start, no start at tt and slow_cold; at fast_hot the loop without its test branch still grows by 1.07 a period and starts in 0.49 periods |
| integrator_unit_mistyped | core | LVS of the integrator, 63 Q1 against 65 Q4 units |
| damping_units_dropped | core | gain_k, 1.271 to 1.273 at the three corners against 1.405 to 1.421 |

Only SIGNOFF PASS is signed off. The last line of the sign-off run is
currently SIGNOFF OPEN: every row and part still open is listed, with its
reason, in `signoff/pending`, which CI prints.

## 3 Set-up and use

The project needs the tools of this machine kind: ngspice 45 with the IHP
SG13G2 models under `$PDK_ROOT`, Icarus Verilog, OpenROAD-flow-scripts with
its OpenROAD and Yosys under `$FLOW_HOME` (`/opt/orfs/flow`), KLayout,
Python 3.11 with numpy and pytest, and `signoff`, the project's sign-off
tool, which judges every row of the specification. These two commands do all the set-up on a fresh machine of
that kind:

| Command | What it does |
|---|---|
| `bash .ci/run` | installs what the project uses, builds the counter, runs pytest, then `signoff run` on every configuration in `signoff/` |
| `make typical` | builds the counter and runs the three-tone function bench at tt |
| `make counter_flow` | places and routes the counter on ihp-sg13g2 with OpenROAD-flow-scripts into `build/counter_flow` (`doc/counter_flow.rst`) |
| `make layout` | draws the integrator and gain cell into `build/gds` with KLayout's Python module (`$PYTHON_EXE`) |
| `make crossing` | runs the short benches once at the crossing corners of `crossing/crossing.toml`, outside CI (`doc/crossing.rst`) |
| `make f5` | runs the trim at tt with the untrimmed centre placed at 82 and 120 kHz (`doc/f5-trim.rst`) |
| `make model_tb` | runs the self-checking testbench of the real-number model in Icarus |
| `make model_records` | runs the model bench at tt from the 10 kHz to the 1 MHz setting, outside CI (`doc/model.rst`) |
| `make plots` | renews the datasheet plots in `doc/plots` from the last `signoff run signoff/biquad.toml`; needs matplotlib (`python3 -m pip install matplotlib`) |

## 4 Files

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE block a file: bias_bank, integrator, gain_cell, output_mirrors, comparator, and the top level biquad |
| `benches/` | ngspice decks and command benches, one per bench name of the limits |
| `layout/` | core.py, the KLayout script that draws the integrator and the gain cell from the kit's PCells |
| `rtl/`, `tb/` | freq_counter, and the self-checking benches of the counter and the model |
| `model/` | biquad_model, the real-number SystemVerilog model of the filter (`doc/model.rst`) |
| `flow/` | the OpenROAD-flow-scripts configuration, constraints and run script of freq_counter |
| `ennead/` | measurement, trim conversion and bench helpers (Python) |
| `tests/` | pytest cases; `tests/cases` holds the inputs written for them |
| `signoff/` | the sign-off configurations (biquad of kind models, core of kind analog), the locked limits and the pending list |
| `crossing/` | the configuration of the crossing corners, which CI does not run |
| `scripts/` | scripts of the runs recorded outside CI |
| `doc/` | datasheet, design review record and design notes |

## 5 Run time

`bash .ci/run` in a fresh clone of commit fdfcc87 with an empty HOME took
34.5 minutes of wall time on 8 cores and ended with exit code 0. pytest
took 45 s (228 passed), `signoff/core.toml` ended SIGNOFF PASS with both
faults caught, and `signoff/biquad.toml` ended SIGNOFF OPEN: the spec stage
took 27.9 minutes, every locked row was met at every corner, the seven rows
that miss are on the pending list, and the faults stage caught both planted
faults in 328 s. The run misses the specification's aim of 30 minutes. The
longest chain of the spec stage is the testmode bench at tt, whose two
124 us transients of the whole filter (fast and slow edge of test) took
16.5 minutes on one thread, while the 30 mismatch seeds, which run only
the fast edge, took about 2 minutes each on the other cores. The
transient saves only two vectors and takes a 100 ns step limit, and the op
and AC decks use the default solver, because KLU lost the operating point
at fast_hot. A truncation tolerance of 7 stalled in half of the seeds and
was not kept. The same command in a fresh clone of commit 7da50bc, which
changed only documents, gave the same figures and ended with exit code 0
in 41.9 minutes, its spec stage taking 33.4 minutes: the wall time moves
with the load on the machine.
