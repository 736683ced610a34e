* comparator bench: offset after the null, hysteresis and delay
* ----------------------------------------------------------------------------
* comparator.sp   Comparator offset, hysteresis and delay
* ----------------------------------------------------------------------------

* ---- timing -----------------------------------------------------------------
.param en_time   = 2u
.param test_time = 20u
.param test_edge = 1u
.param tri_start = 24u
.param tri_leg   = 12.5u
.param tri_peak  = 0.02
.param ring_low  = 0.1
.param ring_high = 0.7
.param ring_freq = 100k
.param ring_one  = 106u
.param ring_two  = 136u

* ---- supplies -----------------------------------------------------------------
* The comparator takes vdd and vddd through its own sense sources.
vsup   vdd      0        {vdd}
vsupd  vddd     0        {vddd}
vsdd   vdd      vdd_cmp  0
vsddd  vddd     vddd_cmp 0

* ---- PTAT bias ----------------------------------------------------------------
* ib_level carries IB as a voltage, 162 nA at 27 C. The PTAT current sets an
* NMOS line of IB/15 units, from which the bias pin, the feed sink and the
* cascode gate draw their currents.
bib    ib_level 0    v = 162n*(temper + 273.15)/300.15
bptat  vdd      ptat i = v(ib_level)
xptd   ptat     ptat 0 0 sg13_hv_nmos w=2u l=8u m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpbo   bias     ptat 0 0 sg13_hv_nmos w=2u l=8u m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpco   vcp      ptat 0 0 sg13_hv_nmos w=2u l=8u m=30 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cptat  ptat     0    0.2p

* ---- mode pins through 1 kOhm ---------------------------------------------------
ven    en_src   0 pwl(0 0 {en_time} 0 {en_time + 20n} {vdd})
ren    en_src   en 1k
venb   enb_src  0 pwl(0 {vdd} {en_time} {vdd} {en_time + 20n} 0)
renb   enb_src  enb 1k
vtest  test_src 0 pwl(0 0 {test_time} 0 {test_time + test_edge} {vdd})
rtest  test_src test 1k

* ---- signal in units of IB ------------------------------------------------------
* A slow triangle after the hold, then three periods of a 0.1 IB ring and two
* of a 0.7 IB ring. Each burst starts at a zero crossing. The triangle falls
* first, so out is low at the start of the rising leg whatever the offset.
vtri   tri 0 pwl(0 0 {tri_start} 0 {tri_start + tri_leg} {-tri_peak}
+              {tri_start + 3*tri_leg} {tri_peak} {tri_start + 5*tri_leg} {-tri_peak}
+              {tri_start + 6*tri_leg} 0)
bsig   sig 0 v = v(tri)
+  + {ring_low}*(u(time - {ring_one}) - u(time - {ring_two}))*sin(2*pi*{ring_freq}*(time - {ring_one}))
+  + {ring_high}*u(time - {ring_two})*sin(2*pi*{ring_freq}*(time - {ring_two}))

* ---- feed -------------------------------------------------------------------------
* Lowpass state copy of 2 IB plus signal from the hv PMOS line, less a 2 IB
* sink of 30 units. Both mirrors carry their own mismatch into in.
bstate line     0    i = v(ib_level)*(2 + v(sig))
xld    line_s   line vdd    vdd sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xldc   line     vcp  line_s vdd sg13_hv_pmos w=4u  l=1u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xlc    copy_s   line vdd    vdd sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xlcc   feed     vcp  copy_s vdd sg13_hv_pmos w=4u  l=1u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xvcp   vcp      vcp  vdd    vdd sg13_hv_pmos w=1u  l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xsro   feed     ptat     0 0 sg13_hv_nmos w=2u l=8u m=30 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The feed reaches in only while en is high and is parked on the collector
* rail otherwise.
xfon   feed en  feed_in 0 sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfoff  feed enb park    0 sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vpark  park 0 1.1
vsin   feed_in in 0
cfeed  feed 0 30f
cwire  in   0 50f

* ---- device under test and load -------------------------------------------------
xdut   in en test bias out vdd_cmp vddd_cmp 0 comparator
cload  out  0 10f
xlp    sink out vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xln    sink out 0    0    sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u

.control
set num_threads=1
save v(out) v(sig) v(ib_level) v(vddd) i(vsdd) i(vsddd) i(vsin)
+    v(xdut.outb) v(xdut.mem) v(xdut.mid)
* A 10 ns step limit reads the same offset, hysteresis and delay as 5 ns to
* within 1e-5 IB and 0.1 ns at tt, in about half the run time; the edges
* themselves are resolved by the truncation error control.
tran 2n 156u 0 10n

let ib   = v(ib_level)[0]
let half = 0.5*v(vddd)[0]

* ---- off state and null -------------------------------------------------------
let idd  = i(vsdd)
let iddd = i(vsddd)
meas tran off_idd  avg idd  from=0.5u to=1.9u
meas tran off_iddd avg iddd from=0.5u to=1.9u
meas tran null_out max v(out) from=3u to=20u
meas tran feed_dc  avg i(vsin) from=15u to=19.9u
let memory = v(xdut.mem) - v(xdut.mid)
meas tran hold_early find memory at=16u
meas tran hold_late  find memory at=19.9u
let off_na        = (off_idd + off_iddd)*1e9
let null_out_v    = null_out
let feed_error_ib = feed_dc/ib
let hold_mv       = hold_late*1e3
let null_drift_mv = (hold_late - hold_early)*1e3
print off_na null_out_v feed_error_ib hold_mv null_drift_mv

* ---- offset and hysteresis --------------------------------------------------
meas tran tri_up_t when v(out)=$&half rise=1 from=36.5u to=61.5u
meas tran tri_dn_t when v(out)=$&half fall=1 from=61.5u to=86.5u
meas tran tri_up_s find v(sig) at=$&tri_up_t
meas tran tri_dn_s find v(sig) at=$&tri_dn_t
let offset_ib     = (tri_up_s + tri_dn_s)/2
let hysteresis_ib = tri_up_s - tri_dn_s

* A second edge after either threshold would be chatter, so out must stay
* beyond vddd/2 for the rest of each leg. hyst_clean_v is the smaller margin.
let after_up = tri_up_t + 50n
let after_dn = tri_dn_t + 50n
meas tran out_low_min  min v(out) from=$&after_up to=61.5u
meas tran out_high_max max v(out) from=$&after_dn to=86.5u
let margin_high  = out_low_min - half
let margin_low   = half - out_high_max
let hyst_clean_v = (margin_high + margin_low - abs(margin_high - margin_low))/2
print offset_ib hysteresis_ib hyst_clean_v

* ---- delay --------------------------------------------------------------------
* Delays run from the crossing of the pin current through its level during
* the null, so the lag of the feed mirror is not counted.
meas tran low_in_r   when i(vsin)=$&feed_dc rise=1 from=115u to=120u
meas tran low_out_r  when v(out)=$&half rise=1 from=115u to=121u
meas tran low_in_f   when i(vsin)=$&feed_dc fall=1 from=120u to=125u
meas tran low_out_f  when v(out)=$&half fall=1 from=120u to=126u
meas tran high_in_r  when i(vsin)=$&feed_dc rise=1 from=145u to=150u
meas tran high_out_r when v(out)=$&half rise=1 from=145u to=151u
meas tran high_in_f  when i(vsin)=$&feed_dc fall=1 from=150u to=155u
meas tran high_out_f when v(out)=$&half fall=1 from=150u to=156u
let delay_rise_low_ns  = (low_out_r - low_in_r)*1e9
let delay_fall_low_ns  = (low_out_f - low_in_f)*1e9
let delay_rise_high_ns = (high_out_r - high_in_r)*1e9
let delay_fall_high_ns = (high_out_f - high_in_f)*1e9
let slow_low    = (delay_rise_low_ns + delay_fall_low_ns + abs(delay_rise_low_ns - delay_fall_low_ns))/2
let fast_high   = (delay_rise_high_ns + delay_fall_high_ns - abs(delay_rise_high_ns - delay_fall_high_ns))/2
let delay_us        = slow_low*1e-3
let delay_change_us = (slow_low - fast_high)*1e-3
print delay_rise_low_ns delay_fall_low_ns delay_rise_high_ns delay_fall_high_ns
print delay_us delay_change_us

* ---- supply and lv stress -------------------------------------------------------
meas tran on_idd  avg idd  from=116u to=126u
meas tran on_iddd avg iddd from=116u to=126u
let supply_ua = (on_idd + on_iddd)*1e6

* The lv inverter sits between vddd, vss, outb and out, so its largest
* terminal voltage at any instant is the span of those four nodes.
let lv_a      = v(xdut.outb)
let lv_b      = v(out)
let lv_c      = v(vddd)
let lv_ab_hi  = (lv_a + lv_b + abs(lv_a - lv_b))/2
let lv_top    = (lv_ab_hi + lv_c + abs(lv_ab_hi - lv_c))/2
let lv_ab_lo  = (lv_a + lv_b - abs(lv_a - lv_b))/2
let lv_bottom = (lv_ab_lo - abs(lv_ab_lo))/2
let lv_stress_v = vecmax(lv_top - lv_bottom)
print supply_ua lv_stress_v
.endc

.end
