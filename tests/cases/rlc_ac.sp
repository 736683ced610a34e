* series RLC reference for the wrdata reader tests
* ----------------------------------------------------------------------------
* rlc_ac.sp   Second-order AC case, f0 100 kHz, Q 0.7071
* ----------------------------------------------------------------------------

.param cval = 1n
.param wval = {2 * 3.141592653589793 * 100k}
.param lval = {1 / (wval * wval * cval)}
.param rval = {sqrt(2) * sqrt(lval / cval)}

vin  in  0   dc 0 ac 1
r1   in  a   {rval}
l1   a   b   {lval}
vbp  b   c   dc 0
c1   c   0   {cval}

* lowpass copy of v(c) as an inverted current
glp  lp  0   c 0 1m
vlp  lp  0   dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10k 1meg
wrdata rlc_ac.txt i(vbp) i(vlp)
.endc
.end
