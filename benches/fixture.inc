* ----------------------------------------------------------------------------
* fixture.inc   Supplies, PTAT bias, source and loads of the biquad
* ----------------------------------------------------------------------------
* Decks set ibset (IB at 27 C), bit4..bit0, vload and the sources isig,
* vtestsrc and vcompsrc before including this file.

* supplies, ramped in tramp from vfrom of their value (startup bench)
.param vfrom=1 tramp=10u
vsup  vdd  0 pwl(0 {vfrom*vdd}  {tramp} {vdd})
vsupd vddd 0 pwl(0 {vfrom*vddd} {tramp} {vddd})

* chip PTAT bias, 50 GOhm and 0.2 pF at its output (a cascoded source)
* ibscale moves this source alone, to place the untrimmed centre for trim runs
.param ibscale=1
bptat ibias 0 i = {ibset*ibscale}*(temper+273.15)/300.15
rptat ibias 0 50g
cptat ibias 0 0.2p

* signal source impedance at iin
rsrc iin 0 1g
csrc iin 0 50f

* next stages: current inputs near 2 Vbe, 50 kOhm and 0.1 pF
vldlp nlp 0 {vload}
rldlp nlp ilp 50k
cldlp ilp 0 0.1p
vldbp nbp 0 {vload}
rldbp nbp ibp 50k
cldbp ibp 0 0.1p
vldhp nhp 0 {vload}
rldhp nhp ihp 50k
cldhp ihp 0 0.1p

* trim code and mode pins, driven through 1 kOhm
vbit4 nb4 0 {bit4*vdd}
vbit3 nb3 0 {bit3*vdd}
vbit2 nb2 0 {bit2*vdd}
vbit1 nb1 0 {bit1*vdd}
vbit0 nb0 0 {bit0*vdd}
rbit4 nb4 trim4 1k
rbit3 nb3 trim3 1k
rbit2 nb2 trim2 1k
rbit1 nb1 trim1 1k
rbit0 nb0 trim0 1k
rtest ntest test 1k
rcomp ncomp comp_en 1k
ccout comp_out 0 10f

xdut vdd vddd 0 ibias iin ilp ibp ihp trim4 trim3 trim2 trim1 trim0 test
+ comp_en comp_out biquad
