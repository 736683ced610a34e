* ----------------------------------------------------------------------------
* comparator_body.sp   Comparator testbench shared by the corner decks
* ----------------------------------------------------------------------------
* The corner deck sets vdd, vddd, ib, the temperature and the models, and
* includes the cell before this file.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---- run controls ---------------------------------------------------------
* ramp = 1 starts both supplies and en from 0 V over 10 us.
.param ramp       = 0
.param en_start   = {vdd}
.param en_time    = 1n
.param en_edge    = 20n
.param amp        = 0
.param sine_delay = 0
.param tri        = 0
.param rest       = 1.1

* ---- supplies -------------------------------------------------------------
vgnd  vss  0   0
vibr  ib_level vss {ib}
vana  vdd  vss pwl(0 {vdd*(1-ramp)}  10u {vdd})
vdig  vddd vss pwl(0 {vddd*(1-ramp)} 10u {vddd})

* ---- enable through 1 kOhm ------------------------------------------------
ven   en_source vss pwl(0 {en_start} {en_time} {en_start} {en_time+en_edge} {vdd})
ren   en_source en  1k

* ---- bias sink ------------------------------------------------------------
* An ideal sink of IB that gives up below 0 V, as the bias bank's transistor
* would. A plain current source drives the pin far negative during the ramp.
bbias bias vss i = {ib}*(1 - exp(-max(v(bias,vss), 0)/50m))

* ---- input current --------------------------------------------------------
* The feed is 1 GOhm and 50 fF. The resistor returns to the rest level of in,
* found by the first operating point, so the bench adds no DC error.
isine  vss   sense sin(0 {amp*ib} 100k {sine_delay})
itri   vss   sense pwl(0 0 50u {-tri*ib} 250u {tri*ib} 450u {-tri*ib})
vsense sense in    0
rfeed  in    rest  1g
vrest  rest  vss   {rest}
cfeed  in    vss   50f

* ---- device under test and load -------------------------------------------
xdut  in en bias out vdd vddd vss comparator
cload out vss 10f
xload sink out vddd vss sg13g2_inv_1

.options method=gear reltol=1e-4

.control
set num_threads=1

* ---- rest level of in -----------------------------------------------------
op
let rest_level = v(in)
alterparam rest = $&rest_level
reset

* ---- hysteresis, slow triangle of +-0.03 IB -------------------------------
* The ramp is 0.0003 IB per us, so the figure holds a small share of the
* delay near the thresholds.
alterparam tri = 0.03
reset
tran 20n 450u 0 20n
let half = 0.5*v(vddd)[length(v(vddd))-1]
let ib = v(ib_level)[0]
meas tran hyst_t_up when v(out)=$&half rise=1 from=50u to=250u
meas tran hyst_t_dn when v(out)=$&half fall=1 from=250u to=450u
meas tran hyst_i_up find i(vsense) at=$&hyst_t_up
meas tran hyst_i_dn find i(vsense) at=$&hyst_t_dn
let hysteresis_ib = (hyst_i_up - hyst_i_dn)/ib
let offset_ib     = (hyst_i_up + hyst_i_dn)/(2*ib)

* A second edge after either threshold would be chatter, so out must stay
* beyond vddd/2 for the rest of each ramp. hyst_clean_v is the smaller margin.
let hyst_after_up = hyst_t_up + 50n
let hyst_after_dn = hyst_t_dn + 50n
meas tran hyst_out_min min v(out) from=$&hyst_after_up to=250u
meas tran hyst_out_max max v(out) from=$&hyst_after_dn to=450u
let margin_high  = hyst_out_min - half
let margin_low   = half - hyst_out_max
let hyst_clean_v = (margin_high + margin_low - abs(margin_high - margin_low))/2
print hysteresis_ib offset_ib hyst_clean_v
alterparam tri = 0

* ---- delay and supply current, 100 kHz sine of 0.1 IB ---------------------
alterparam amp = 0.1
reset
tran 1n 30u 0 2n
let half = 0.5*v(vddd)[length(v(vddd))-1]
meas tran s01_in_r  when i(vsense)=0 rise=1 from=19.5u
meas tran s01_out_r when v(out)=$&half rise=1 from=19.5u
meas tran s01_in_f  when i(vsense)=0 fall=1 from=24.5u
meas tran s01_out_f when v(out)=$&half fall=1 from=24.5u
let idd  = -i(vana)
let iddd = -i(vdig)
meas tran s01_idd  avg idd  from=20u to=30u
meas tran s01_iddd avg iddd from=20u to=30u
let delay_rise_01_ns = (s01_out_r - s01_in_r)*1e9
let delay_fall_01_ns = (s01_out_f - s01_in_f)*1e9
let supply_01_ua     = (s01_idd + s01_iddd)*1e6
print delay_rise_01_ns delay_fall_01_ns supply_01_ua

* ---- 0.3 IB ---------------------------------------------------------------
alterparam amp = 0.3
reset
tran 1n 30u 0 2n
let half = 0.5*v(vddd)[length(v(vddd))-1]
meas tran s03_in_r  when i(vsense)=0 rise=1 from=19.5u
meas tran s03_out_r when v(out)=$&half rise=1 from=19.5u
meas tran s03_in_f  when i(vsense)=0 fall=1 from=24.5u
meas tran s03_out_f when v(out)=$&half fall=1 from=24.5u
let idd  = -i(vana)
let iddd = -i(vdig)
meas tran s03_idd  avg idd  from=20u to=30u
meas tran s03_iddd avg iddd from=20u to=30u
let delay_rise_03_ns = (s03_out_r - s03_in_r)*1e9
let delay_fall_03_ns = (s03_out_f - s03_in_f)*1e9
let supply_03_ua     = (s03_idd + s03_iddd)*1e6
print delay_rise_03_ns delay_fall_03_ns supply_03_ua

* ---- 0.7 IB ---------------------------------------------------------------
alterparam amp = 0.7
reset
tran 1n 30u 0 2n
let half = 0.5*v(vddd)[length(v(vddd))-1]
meas tran s07_in_r  when i(vsense)=0 rise=1 from=19.5u
meas tran s07_out_r when v(out)=$&half rise=1 from=19.5u
meas tran s07_in_f  when i(vsense)=0 fall=1 from=24.5u
meas tran s07_out_f when v(out)=$&half fall=1 from=24.5u
let idd  = -i(vana)
let iddd = -i(vdig)
meas tran s07_idd   avg idd  from=20u to=30u
meas tran s07_iddd  avg iddd from=20u to=30u
meas tran s07_in_hi max v(in) from=20u to=30u
meas tran s07_in_lo min v(in) from=20u to=30u
meas tran s07_in_av avg v(in) from=20u to=30u
let delay_rise_07_ns = (s07_out_r - s07_in_r)*1e9
let delay_fall_07_ns = (s07_out_f - s07_in_f)*1e9
let supply_07_ua     = (s07_idd + s07_iddd)*1e6
let rise_change_ns   = tran2.delay_rise_01_ns - delay_rise_07_ns
let in_level_v       = s07_in_av
let in_swing_mv      = (s07_in_hi - s07_in_lo)*1e3
print delay_rise_07_ns delay_fall_07_ns supply_07_ua rise_change_ns
print in_level_v in_swing_mv
alterparam amp = 0

* ---- start from a supply ramp ---------------------------------------------
* No operating point: every node starts at 0 V, en follows vdd up.
alterparam ramp = 1
alterparam en_start = 0
alterparam en_edge = 10u
alterparam amp = 0.3
reset
tran 1n 40u 0 2n uic
let half = 0.5*v(vddd)[length(v(vddd))-1]
meas tran ramp_in_r  when i(vsense)=0 rise=1 from=29.5u
meas tran ramp_out_r when v(out)=$&half rise=1 from=29.5u
meas tran ramp_in_f  when i(vsense)=0 fall=1 from=34.5u
meas tran ramp_out_f when v(out)=$&half fall=1 from=34.5u
let ramp_delay_rise_ns = (ramp_out_r - ramp_in_r)*1e9
let ramp_delay_fall_ns = (ramp_out_f - ramp_in_f)*1e9
print ramp_delay_rise_ns ramp_delay_fall_ns

* ---- lv stress ------------------------------------------------------------
* The lv inverter sits between vddd, vss, outb and out, so its largest
* terminal voltage at any instant is the span of those four nodes.
let lv_a      = v(xdut.outb)
let lv_b      = v(out)
let lv_c      = v(vddd)
let lv_ab_hi  = (lv_a + lv_b + abs(lv_a - lv_b))/2
let lv_top    = (lv_ab_hi + lv_c + abs(lv_ab_hi - lv_c))/2
let lv_ab_lo  = (lv_a + lv_b - abs(lv_a - lv_b))/2
let lv_bottom = (lv_ab_lo - abs(lv_ab_lo))/2
let lv_span   = lv_top - lv_bottom
let lv_stress_v = vecmax(lv_span)
print lv_stress_v

* ---- off state and en rising ----------------------------------------------
* The feed is enabled with the comparator, so the sine starts with en.
alterparam ramp = 0
alterparam en_edge = 20n
alterparam en_time = 20u
alterparam sine_delay = 20u
reset
tran 1n 40u 0 2n
let half = 0.5*v(vddd)[length(v(vddd))-1]
let idd  = -i(vana)
let iddd = -i(vdig)
meas tran off_idd  avg idd  from=10u to=19.9u
meas tran off_iddd avg iddd from=10u to=19.9u
meas tran off_out  max v(out) from=0 to=20u
meas tran en_out_r  when v(out)=$&half rise=1 from=20u
meas tran en_in_r  when i(vsense)=0 rise=1 from=29.5u
meas tran en_out_r2 when v(out)=$&half rise=1 from=29.5u
meas tran en_in_f  when i(vsense)=0 fall=1 from=34.5u
meas tran en_out_f  when v(out)=$&half fall=1 from=34.5u
let off_idd_na           = off_idd*1e9
let off_iddd_na          = off_iddd*1e9
let off_out_mv           = off_out*1e3
let enable_first_ns      = (en_out_r - 20.01e-6)*1e9
let enable_delay_rise_ns = (en_out_r2 - en_in_r)*1e9
let enable_delay_fall_ns = (en_out_f - en_in_f)*1e9
print off_idd_na off_iddd_na off_out_mv
print enable_first_ns enable_delay_rise_ns enable_delay_fall_ns
.endc
