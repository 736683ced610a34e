* comparator characterisation, fast corner, hot, high supplies
* ----------------------------------------------------------------------------
* comparator_ff.sp   Comparator testbench, fast corner, hot, high supplies
* ----------------------------------------------------------------------------
* The cell has no kit resistor or capacitor, so the res and cap corners do
* not apply.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.include ../../cells/comparator.sp

.param vdd  = 2.625
.param vddd = 1.32
.param ib   = 189n
.temp 70

.include comparator_body.sp
.end
