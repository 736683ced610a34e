* ----------------------------------------------------------------------------
* output_mirrors.sp   Positive copies, pin cascodes and mode switches
* ----------------------------------------------------------------------------
* Every device that carries signal inside a loop runs in weak or moderate
* inversion up to the 1 MHz setting, so its pole moves with IB. The PMOS
* mirrors are cascoded with the diode taken at the cascode drain, so every
* main device sits at the same drain voltage set by vcp.

* ---- cascoded PMOS mirror branch --------------------------------------------
.subckt pbranch out g gc vdd
* 40u/1u: gm VT/Id 0.62 at 2 IB and 0.44 at the 1 MHz setting, 2 % pair sigma
xp out1 g  vdd  vdd sg13_hv_pmos w=40u l=1u   as=13.6p ad=13.6p ps=80.68u pd=80.68u
* cascode in weak inversion, about 0.1 V of saturation voltage
xc out  gc out1 vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u
.ends pbranch

* ---- bandpass pin branch, k = 90/64 of pbranch -------------------------------
.subckt pbranch_bp out g gc vdd
xp out1 g  vdd  vdd sg13_hv_pmos w=56.25u l=1u   as=19.1p ad=19.1p ps=113.18u pd=113.18u
xc out  gc out1 vdd sg13_hv_pmos w=56.25u l=0.5u as=19.1p ad=19.1p ps=113.18u pd=113.18u
.ends pbranch_bp

* ---- feedback branch of integrator 1, 0.937 of pbranch -----------------------
* The loop lags about 5 degrees at f0 in its mirror lines and x nodes, which
* alone makes the test-mode damping about -0.14 instead of -1/15. A loss of
* 0.063 in integrator 1 takes that back in test mode. In normal mode it adds
* to k.
.subckt pbranch_fb out g gc vdd
xp out1 g  vdd  vdd sg13_hv_pmos w=37.48u l=1u  as=12.7p ad=12.7p ps=75.64u pd=75.64u
xc out  gc out1 vdd sg13_hv_pmos w=40u    l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u
.ends pbranch_fb

* ---- transfer branch into integrator 2 ---------------------------------------
* 80u/2u: four times the area of pbranch for 1 % pair sigma, and the gate
* load of the line that the transfer left, so the loop keeps its lag. Its line
* carries no other copy, whose ratio would fall out with the longer channel.
.subckt pbranch_long out g gc vdd
xp out1 g  vdd  vdd sg13_hv_pmos w=80u l=2u   as=27.2p ad=27.2p ps=160.68u pd=160.68u
xc out  gc out1 vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u
.ends pbranch_long

* ---- test-mode branch, 1/15 of pbranch --------------------------------------
.subckt pbranch15 out g gc vdd
xp out1 g  vdd  vdd sg13_hv_pmos w=2.66u l=1u   as=0.9p ad=0.9p ps=6u pd=6u
xc out  gc out1 vdd sg13_hv_pmos w=2.66u l=0.5u as=0.9p ad=0.9p ps=6u pd=6u
.ends pbranch15

* ---- NMOS cascode of an npn collector ---------------------------------------
.subckt ncasc d g s vss
* 20u/1u: gm VT/Id 0.51 at 4.6 uA, the damping copy at the 1 MHz setting
xn d g s vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
.ends ncasc

* ---- static inverter in the vdd domain --------------------------------------
.subckt inverter in out vdd vss
xp out in vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn out in vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends inverter

* ---- transmission gate -------------------------------------------------------
.subckt tgate a b on on_b vdd vss
* minimum devices, to keep the charge of each edge small
xn a on   b vss sg13_hv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xp a on_b b vdd sg13_hv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends tgate

* ---- output mirrors -----------------------------------------------------------
* o1, o2    Q4 collectors of the two integrators
* o1t       transfer copy of integrator 1's Q4
* x1, x2    input sums of the two integrators
* d         damping copy from the gain cell
* lpx       lowpass copy of integrator 2 for x1
* hpc       npn copy for the highpass pin
* sbp       k 2 IB sink of the bandpass pin
* cmp       comparator input
* dnet      damping copy with its k 2 IB balance source
* tnet      test branch with its 2 IB/15 sink
* slp       2 IB sink of the lowpass pin
* scf       2 IB sink of the comparator feed
.subckt output_mirrors o1 o2 o1t x1 x2 d lpx hpc sbp ilp ibp ihp cmp
+ dnet tnet slp scf test comp_en vcn vcnl vcp vcr vdd vss

* mode logic, two stages so both polarities switch at one threshold
xitest test    test_b vdd vss inverter
xidel  test_b  test_d vdd vss inverter
xicomp comp_en comp_b vdd vss inverter
xicdel comp_b  comp_d vdd vss inverter

* ---- integrator 1: feedback, transfer, pins, test, comparator feed ---------
* The bandpass pin is a PMOS copy of the m1a line. An npn copy on c1 would
* add 2.8 IB of base current to the capacitor line and slow b1.
* The comparator takes the bandpass state. Integrator 2 is lossless, so the
* DC of m1a barely moves when test swaps the damping copy for the test
* branch, while the lowpass line takes up that step.
xn1a m1a vcn o1 vss ncasc
xm1a m1a m1a vcp vdd pbranch
xf1a x1  m1a vcp vdd pbranch_fb
xh1a ihp m1a vcp vdd pbranch
xb1a ibp m1a vcp vdd pbranch_bp
xs1a tnet m1a vcp vdd pbranch15
xc1a cfp  m1a vcp vdd pbranch
cw1a m1a vss 40f

* ---- transfer line into integrator 2 ------------------------------------------
xn1t m1t vcn o1t vss ncasc
xm1t m1t m1t vcp vdd pbranch_long
xt1a x2  m1t vcp vdd pbranch_long
cw1t m1t vss 20f

* ---- integrator 2: lossless feedback, lowpass pin ---------------------------
xn2  m2  vcn o2 vss ncasc
xm2  m2  m2  vcp vdd pbranch
xf2  x2  m2  vcp vdd pbranch
xl2  ilp m2  vcp vdd pbranch
cw2  m2 vss 30f

* ---- copies into x1 ---------------------------------------------------------
xnlx x1   vcnl lpx vss ncasc
xndc dnet vcnl d   vss ncasc

* The damping copy and its balance meet at dnet, and only their net current,
* near zero at rest, is steered between x1 and vcr. The same holds for the
* test branch at tnet, so a mode change moves little charge onto x1.
xgdx dnet x1  test_b test_d vdd vss tgate
xgdv dnet vcr test_d test_b vdd vss tgate
xgtx tnet x1  test_d test_b vdd vss tgate
xgtv tnet vcr test_b test_d vdd vss tgate
cwdn dnet vss 10f

cwtn tnet vss 5f

* ---- comparator feed, off with comp_en low -----------------------------------
xcfs cmp comp_b cfp vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcfn cmp comp_d scf vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- pin cascodes for the npn copies ------------------------------------------
xnb  ibp vcnl sbp vss ncasc
xnh  ihp vcnl hpc vss ncasc
xnlp ilp vcnl slp vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends output_mirrors
