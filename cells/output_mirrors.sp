* ----------------------------------------------------------------------------
* output_mirrors.sp   Positive copies, pin cascodes and mode switches
* ----------------------------------------------------------------------------
* The PMOS mirrors are cascoded with the diode taken at the cascode drain,
* so every main device sits at the same drain voltage set by vcp.
* MOS junction areas follow the kit's single-finger geometry.

* ---- cascoded PMOS mirror branch --------------------------------------------
.subckt pbranch out g gc vdd
* 3u/12u: moderate inversion at IB, about 1.3 % ratio sigma
xp out1 g  vdd  vdd sg13_hv_pmos w=3u l=12u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 4u/1u cascode in weak inversion, needs under 0.15 V
xc out  gc out1 vdd sg13_hv_pmos w=4u l=1u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends pbranch

* ---- small cascoded PMOS mirror branch --------------------------------------
.subckt pbranch_fast out g gc vdd
* 1.5u/6u: a quarter of the gate area, for under 2 degrees at f0 in the loop
xp out1 g  vdd  vdd sg13_hv_pmos w=1.5u l=6u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xc out  gc out1 vdd sg13_hv_pmos w=2u   l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends pbranch_fast

* ---- static inverter in the vdd domain --------------------------------------
.subckt inverter in out vdd vss
xp out in vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn out in vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends inverter

* ---- inverter with a threshold near 0.7 vdd ---------------------------------
* Drives the switch that takes the damping copy off x1, so that switch opens
* late, near where the one to vcr closes, and the npn copy is left without a
* collector path for a few ns at most (1.69 to 1.79 V threshold at 2.375 V).
.subckt inverter_late in out vdd vss
xp out in vdd vdd sg13_hv_pmos w=10u  l=0.5u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xn out in vss vss sg13_hv_nmos w=0.3u l=10u  as=0.1p  ad=0.1p  ps=1.28u  pd=1.28u
.ends inverter_late

* ---- output mirrors -----------------------------------------------------------
* o1, oc1   Q4 collector and Q4 copy of integrator 1
* o2        Q4 collector of integrator 2
* d         damping copy from the gain cell
* lpx       lowpass copy of integrator 2 for x1
* op1       pin-size Q4 copy of integrator 1, the comparator feed
* hpc, lpc, bpc   npn pin copies
* cmp       comparator input
.subckt output_mirrors o1 oc1 o2 x1 x2 d lpx op1 hpc lpc bpc ilp ibp ihp cmp
+ stest px1d pcmp test comp_en vcn vcnl vcp vcr vdd vss

* mode logic
xitest test    test_b vdd vss inverter
xilate test    test_l vdd vss inverter_late
xicomp comp_en comp_b vdd vss inverter

* M1a: lossless feedback of integrator 1, highpass copy, test branch
xn1a m1a vcn o1 vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm1a m1a m1a vcp vdd pbranch_fast
xf1a x1  m1a vcp vdd pbranch_fast
xh1a ihp m1a vcp vdd pbranch_fast
cw1a m1a vss 20f

* test branch: (2 IB + V)/20 from a 1/80 device against 1/4, less its 2 IB/20
* sink, switched onto x1 when test is high. With the loop's own excess
* phase it sets the net damping near -1/15, about 30 % growth a period.
xtp  tp1 m1a vdd  vdd sg13_hv_pmos w=0.4u l=32u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xtc  tp2 vcp tp1  vdd sg13_hv_pmos w=1u   l=1u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xts  x1  test_b tp2 vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtn  x1  test stest vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Every switched current is steered to vcr while it is off, never cut, so
* no node floats to a rail and dumps its charge onto x1 at the mode change.
xts2 vcr test   tp2   vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtn2 vcr test_b stest vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* M1b: bandpass state into integrator 2. Its pole is a real lag in the
* two-integrator loop, so it uses the small branch.
xn1b m1b vcn oc1 vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm1b m1b m1b vcp vdd pbranch_fast
xf1b x2  m1b vcp vdd pbranch_fast
cw1b m1b vss 15f

* M2: lossless feedback of integrator 2
xn2  m2  vcn o2 vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2  m2  m2  vcp vdd pbranch_fast
xf2  x2  m2  vcp vdd pbranch_fast
cw2  m2 vss 15f

* lowpass feedback into x1, cascoded to keep its collectors off x1
xnlx x1  vcn lpx vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* damping copy and its balance, both removed in test mode
xndc dc  vcn d   vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn  x1  test_l dc   vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdv  vcr test   dc   vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdp  x1  test   px1d vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdp2 vcr test_b px1d vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator feed and its balance, parked on vcr while the comparator is off
* The cascode keeps the swing of the comparator input off the collectors of
* op1, whose Cbc would otherwise kick the capacitor node at every edge.
xncm opc vcnl op1  vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcn  cmp comp_en opc  vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcv  vcr comp_b  opc  vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp  cmp comp_b  pcmp vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp2 vcr comp_en pcmp vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pin cascodes for the npn copies, gates near Vbe + Vgs
xnl  ilp vcnl lpc vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnb  ibp vcnl bpc vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnh  ihp vcnl hpc vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends output_mirrors
