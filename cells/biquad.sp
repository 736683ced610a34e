* ----------------------------------------------------------------------------
* biquad.sp   Log-domain biquad top level
* ----------------------------------------------------------------------------
.subckt biquad vdd vddd vss ibias iin ilp ibp ihp trim4 trim3 trim2 trim1
+ trim0 test comp_en comp_out

xbias ibias trim4 trim3 trim2 trim1 trim0 b1 c1 b2 c2 x2 stest scmp iin px1d
+ ilp ibp pcmp vcn vcnl vcp vcr vdd vss bias_bank

* the input pin is x of integrator 1, where the highpass sum forms
xint1 iin b1 c1 o1 oc1 op1 vcr vss integrator
xint2 x2 b2 c2 o2 lpx lpc vcr vss integrator
xgain c1 b1 d bpc hpc vss gain_cell

xmir o1 oc1 o2 iin x2 d lpx op1 hpc lpc bpc ilp ibp ihp cmp stest px1d
+ pcmp test comp_en vcn vcnl vcp vcr vdd vss output_mirrors

xcomp cmp comp_en test scmp comp_out vdd vddd vss comparator

.ends biquad
