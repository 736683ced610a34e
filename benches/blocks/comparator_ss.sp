* comparator characterisation, slow corner, cold, low supplies
* ----------------------------------------------------------------------------
* comparator_ss.sp   Comparator testbench, slow corner, cold, low supplies
* ----------------------------------------------------------------------------
* The cell has no kit resistor or capacitor, so the res and cap corners do
* not apply.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include ../../cells/comparator.sp

.param vdd  = 2.375
.param vddd = 1.08
.param ib   = 133n
.temp 0

.include comparator_body.sp
.end
