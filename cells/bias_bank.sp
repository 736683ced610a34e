* ----------------------------------------------------------------------------
* bias_bank.sp   Trimmed IB distribution, cascode biases and vcr
* ----------------------------------------------------------------------------
* Every current of the filter is a copy of the trimmed reference, so the
* trim moves f0 and leaves Q alone. MOS junction areas follow the kit's
* single-finger geometry (0.34 um source and drain extensions).

* ---- trim branch with its switch --------------------------------------------
.subckt trim_branch out g sw vdd vss units=1
* unit 0.5u/4u at about 0.8 nA: weak inversion, and a small gate line for
* the PTAT current to charge at power-up
xp  d g vdd vdd sg13_hv_pmos w=0.5u l=4u m={units} as=0.17p ad=0.17p ps=1.68u pd=1.68u
* switch on the low side, so the branch needs no inverted bit
xs  out sw d vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends trim_branch

* ---- bias bank ------------------------------------------------------------
* ibias     PTAT current sunk by the chip from the reference diode
* sb1..sc2  IB sinks of the integrator base and capacitor lines
* sx2       2 IB removal at x of integrator 2
* slp       2 IB sink of the lowpass pin
* scf       2 IB sink of the comparator feed
* stest     2 IB/15 sink of the test branch
* scmp      IB sink feeding the comparator bias
* px1l      2.2 IB source at x1, lowpass copy and feedback shortfall
* px1d      k 2 IB source balancing the damping copy
* sbp       k 2 IB sink balancing the bandpass pin branch
* sbh       sink of the highpass line follower
* vcn       cascode gate, Q4 collectors at the level of x
* vcnl      cascode gate, copy collectors near 1 Vbe
* vcp       PMOS cascode gate
.subckt bias_bank ibias trim4 trim3 trim2 trim1 trim0
+ sb1 sc1 sb2 sc2 sx2 slp scf stest scmp px1l px1d sbp sbh
+ vcn vcnl vcp vcr vdd vss

* reference diode at the pin, 200 units for a 0.5-unit trim step
xpref ibias ibias vdd vdd sg13_hv_pmos w=0.5u l=4u m=200 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trim factor (152 + 3 code)/200 = 0.76 + 0.015 code
xtfix ntr ibias vdd   vdd vss trim_branch units=152
xtb0  ntr ibias trim0 vdd vss trim_branch units=3
xtb1  ntr ibias trim1 vdd vss trim_branch units=6
xtb2  ntr ibias trim2 vdd vss trim_branch units=12
xtb3  ntr ibias trim3 vdd vss trim_branch units=24
xtb4  ntr ibias trim4 vdd vss trim_branch units=48

* trimmed NMOS reference, 15 units of IB/15
xnref ntr ntr vss vss sg13_hv_nmos w=2u l=8u m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwtr  ntr vss 20f

* Integrator sinks, every follower at the density of Q3 (1.2 IB in 72
* units), 0.6 IB for the 36 units of Q2. The units are kept small because
* the gate line charges from IB alone at power-up.
xsb1  sb1 ntr vss vss sg13_hv_nmos w=2u l=8u m=9  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsc2  sc2 ntr vss vss sg13_hv_nmos w=2u l=8u m=18 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The capacitor sink of integrator 1 and the base sink of integrator 2 set
* Q through their ratio to the other sinks, so each is four times the area,
* two units in series for every unit of current. The other two barely move Q.
xsc1a sc1 ntr nsc1 vss sg13_hv_nmos w=2u l=8u m=36 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsc1b nsc1 ntr vss vss sg13_hv_nmos w=2u l=8u m=36 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsb2a sb2 ntr nsb2 vss sg13_hv_nmos w=2u l=8u m=18 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsb2b nsb2 ntr vss vss sg13_hv_nmos w=2u l=8u m=18 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* removal and auxiliary sinks
xsx2  sx2   ntr vss vss sg13_hv_nmos w=2u l=8u m=30 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xslp  slp   ntr vss vss sg13_hv_nmos w=2u l=8u m=30 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xscf  scf   ntr vss vss sg13_hv_nmos w=2u l=8u m=30 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstst stest ntr vss vss sg13_hv_nmos w=2u l=8u m=2  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xscmp scmp  ntr vss vss sg13_hv_nmos w=2u l=8u m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xssh  sbh   ntr vss vss sg13_hv_nmos w=2u l=8u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xssbp sbp   ntr vss vss sg13_hv_nmos w=2u l=8u m=42 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS source line, five units of IB/5
xnvbp vbp ntr vss vss sg13_hv_nmos w=2u l=8u m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpvbp vbp vbp vdd vdd sg13_hv_pmos w=1.5u l=6u m=5 as=0.51p ad=0.51p ps=3.68u pd=3.68u
cwbp  vbp vss 20f

* Cascode gate vcp from a replica of one cascode (4u/0.5u at 0.2 IB, the
* density of the 40u/0.5u cascodes at 2 IB) on a triode device. Every main
* device sits at the source-drain voltage of xpvct, which rises from 0.17 V
* at the 10 kHz setting to 0.44 V at the 1 MHz setting at slow_cold.
xnvcp vcp  ntr  vss vss sg13_hv_nmos w=2u l=8u  m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpvcc vcp  vcp  vcpy vdd sg13_hv_pmos w=4u l=0.5u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpvct vcpy vcp  vdd vdd sg13_hv_pmos w=1u l=30u     as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The lv diode xpvcl caps that voltage at the 1 MHz setting and at
* fast_hot, where the main devices have little source-gate voltage, so the
* cascodes of the diode branches m1a and m2 keep their share. Its terminals
* stay within 0.5 V of vdd.
xpvcl vcpy vcpy vdd vdd sg13_lv_pmos w=2u l=2u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwcp  vcp  vss 50f
cwcy  vcpy vss 10f

* Cascoded sources in units of IB/5. px1l carries 2 IB for the lowpass copy
* and 0.2 IB for the quiescent current that the feedback branch of
* integrator 1, at 0.937 of Q4, leaves short at x1 (0.13 IB, rounded up).
* k 2 IB is rounded to 14.
xpx1l px1l vbp vcp vdd psource units=11
xpx1d px1d vbp vcp vdd psource units=14

* Cascode gates referred to ground, from stacks of the devices they bias.
* vcn puts the Q4 collectors about 90 mV above x at tt, an Early error near
* 0.05 % between Q1 and Q4, and vcnl puts the copies near 1 Vbe.
xpvgr vcn vbp vcp vdd psource units=5
xnvgr vcn vcn nq1 vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqg1  nq1 nq1 nq2 vss npn13G2 Nx=8 selft=0
xqg2  nq2 nq2 vss vss npn13G2 Nx=8 selft=0
xpvgl vcnl vbp vcp vdd psource units=5
xnvgl vcnl vcnl nq3 vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqg3  nq3 nq3 vss vss npn13G2 Nx=8 selft=0

* cascode gate decoupling against the mode switches
xdcn vcn  vss cap_cmim w=15u l=15u
xdcl vcnl vss cap_cmim w=15u l=15u

* Stack node decoupling, 0.1 pF each. With only their junctions on these
* nodes the test-mode transient stalled in the diode xqg1.
xdq1 nq1 vss cap_cmim w=8u l=8u
xdq2 nq2 vss cap_cmim w=8u l=8u
xdq3 nq3 vss cap_cmim w=8u l=8u

* stack wiring
cwq1  nq1 vss 10f
cwq2  nq2 vss 10f
cwq3  nq3 vss 10f
cwcn  vcn vss 20f
cwcl  vcnl vss 20f

* vcr follower for the 4.9 IB of follower collectors
xnvcr vdd vcn vcr vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
cwcr  vcr vss 50f
.ends bias_bank

* ---- cascoded PMOS source ---------------------------------------------------
.subckt psource out g gc vdd units=1
xp out1 g  vdd vdd sg13_hv_pmos w=1.5u l=6u   m={units} as=0.51p ad=0.51p ps=3.68u pd=3.68u
* 4u/0.5u at IB/5, the current density of the pbranch cascodes, so vcp
* leaves this main device the same source-drain voltage as theirs
xc out  gc out1 vdd sg13_hv_pmos w=4u   l=0.5u m={units} as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends psource
