* comparator characterisation, typical corner
* ----------------------------------------------------------------------------
* comparator.sp   Comparator testbench, typical corner
* ----------------------------------------------------------------------------
* The cell has no kit resistor or capacitor, so the res and cap corners do
* not apply.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../../cells/comparator.sp

.param vdd  = 2.5
.param vddd = 1.2
.param ib   = 162n
.temp 27

.include comparator_body.sp
.end
