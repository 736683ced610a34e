* ----------------------------------------------------------------------------
* biquad.sp   Log-domain biquad top level
* ----------------------------------------------------------------------------
.subckt biquad vdd vddd vss ibias iin ilp ibp ihp trim4 trim3 trim2 trim1
+ trim0 test comp_en comp_out

xbias ibias trim4 trim3 trim2 trim1 trim0 b1 c1 b2 c2 x2 slp scf tnet scmp
+ iin dnet sbp bh vcn vcnl vcp vcr vdd vss bias_bank

* the input pin is x of integrator 1, where the highpass sum forms
xint1 iin b1 c1 o1 vcr vss integrator
xint2 x2  b2 c2 o2 vcr vss integrator
xgain c1 c2 iin bh d hpc lpx o1t vcr vss gain_cell

xmir o1 o2 o1t iin x2 d lpx hpc sbp ilp ibp ihp cmp dnet tnet slp scf test
+ comp_en vcn vcnl vcp vcr vdd vss output_mirrors

xcomp cmp comp_en test scmp comp_out vdd vddd vss comparator

.ends biquad
