Cascode bias from a triode replica
==================================

The gate line vcp of every PMOS cascode, in the pbranch copies of
output_mirrors and in the psource branches of bias_bank, is set by a
replica of one cascode standing on a triode device. The replica cascode
xpvcc runs at the current density of the real cascodes and has their
source-gate voltage, so its source vcpy sits where their sources sit. Every
main device therefore has the source-drain voltage of the triode device
xpvct. The replica is made of the devices below.

======  =======  ===========  ===============================================
Device  Type     Size         Function
======  =======  ===========  ===============================================
xnvcp   hv NMOS  3 x 2u/8u    0.2 IB sink from the trimmed reference ntr
xpvcc   hv PMOS  4u/0.5u      replica cascode, gate and drain on vcp
xpvct   hv PMOS  1u/30u       triode device from vdd to vcpy, gate on vcp
xpvcl   lv PMOS  2u/2u        diode from vdd to vcpy, caps the triode drop
======  =======  ===========  ===============================================

The replica cascode at 0.2 IB on 4u/0.5u has the density of a 40u/0.5u
mirror cascode at 2 IB and of a 4u/0.5u psource cascode at IB/5. The gate of
xpvct is on vcp, so its source-gate voltage is its own drop plus that of the
replica cascode, and the drop follows the inversion of the cascodes. At
slow_cold it rises from 0.171 V at the 10 kHz setting to 0.441 V at the
1 MHz setting (run A). The previous bias, a 1u/30u diode at 0.4 IB, ran in
strong inversion and took vcp so low at the 1 MHz setting that the cascodes
of the diode branches m1a and m2 were left with 2 to 27 mV (run B).

In the diode branches m1a and m2 the gate line is taken at the cascode
drain, so the main device and its cascode share the source-gate voltage of
the main device. At fast_hot that voltage is only 0.323 V at the 10 kHz
setting and 0.581 V at the 1 MHz setting (run A, codes 0 and 31), and
xpvct alone would leave the cascode at or below its saturation voltage.
The lv diode xpvcl in parallel with xpvct caps the drop. Its share of the
0.2 IB grows with the current and on faster corners, so it sets the drop
at the 1 MHz setting and at fast_hot, where the cascodes of the diode
branches keep at least 0.2 V (run A). An lv device is used because its
threshold lies well below that of the hv devices. An hv diode would need a
far lower current density, and so a far larger area, for the same drop.
The terminals of xpvcl stay within 0.45 V of vdd (run A), well inside the
1.32 V allowed for lv devices.

1 Runs
------

The figures of this note come from the runs below. Each is ``signoff sim
signoff/biquad.toml BENCH --corner CORNER`` on one thread. bias_bank and
output_mirrors are not drawn, and every figure is from the schematic.

===  ===========================  =====================  ==========================================
Run  Benches                      Corners                Tree
===  ===========================  =====================  ==========================================
A    headroom                     tt, slow_cold,         commit 0019404
                                  fast_hot
B    headroom                     tt, slow_cold,         cells of commit 6b76b58, with the headroom
                                  fast_hot               bench of commit 0019404
C    ac, stability, tuning,       tt (tuning also        commit 6b76b58, with the tuning bench of
     power                        slow_cold)             commit 0019404
D    ac, stability, tuning,       tt (tuning also        commit 0019404
     vce, power                   slow_cold, fast_hot)
===  ===========================  =====================  ==========================================

2 Headroom
----------

The headroom bench finds every cascoded PMOS branch in output_mirrors and
bias_bank and solves the operating point of the whole filter at the
16.2 nA, 162 nA and 1.62 uA settings with trim codes 0, 16 and 31, the
comparator enabled. headroom_main_v is the least source-drain voltage of a
main device and headroom_cascode_v the least excess of a cascode's
source-drain voltage over its saturation voltage vdss. The sources of vcn
and vcnl (xpvgr, xpvgl) are printed but not judged, because their diode
stacks referred to ground take nearly all of the supply at the 1 MHz
setting whatever vcp is. The project rows headroom_main and
headroom_cascode ask for at least 0.15 V and 0.1 V.

The table gives both figures before (run B) and after (run A) the change.

==========  =============  =============  ================  ================
Corner      Main, before   Main, after    Cascode, before   Cascode, after
==========  =============  =============  ================  ================
tt          0.182 V        0.178 V        -0.314 V          0.170 V
slow_cold   0.165 V        0.171 V        -0.182 V          0.213 V
fast_hot    0.207 V        0.123 V        -0.519 V          0.084 V
==========  =============  =============  ================  ================

Before the change the worst cascode was that of m1a at the 1.62 uA setting,
code 31, at every corner. After it the least main voltage is that of m1a at
the 16.2 nA setting, code 0, at every corner. The worst cascode is that of
m2 at the same point at tt and fast_hot, and that of m1a at the 1.62 uA
setting, code 31, at slow_cold. Every judged main device runs at or above
its vdss at every point of the three corners (run A).

The table gives the source-drain voltage in volts of every judged main
device and cascode at slow_cold (run A).

=================  =======  =======  =======  =======  =======  =======  =======  =======  =======
                   16.2 nA                    162 nA                     1.62 uA
-----------------  -------------------------  -------------------------  -------------------------
Device              code 0       16       31   code 0       16       31   code 0       16       31
=================  =======  =======  =======  =======  =======  =======  =======  =======  =======
xm1a main            0.171    0.175    0.178    0.241    0.258    0.271    0.407    0.425    0.438
xm1a cascode         0.378    0.384    0.388    0.392    0.386    0.380    0.322    0.319    0.317
xf1a main            0.175    0.179    0.183    0.245    0.261    0.275    0.411    0.429    0.443
xf1a cascode         1.175    1.158    1.145    0.995    0.966    0.942    0.719    0.688    0.664
xt1a main            0.173    0.177    0.181    0.243    0.259    0.273    0.409    0.427    0.440
xt1a cascode         1.179    1.161    1.148    0.997    0.968    0.944    0.721    0.690    0.667
xh1a main            0.173    0.177    0.180    0.243    0.259    0.273    0.409    0.427    0.440
xh1a cascode         1.002    0.998    0.995    0.932    0.916    0.902    0.766    0.748    0.735
xb1a main            0.173    0.177    0.180    0.243    0.259    0.273    0.409    0.427    0.440
xb1a cascode         1.002    0.998    0.995    0.932    0.915    0.901    0.763    0.744    0.730
xs1a main            0.173    0.177    0.180    0.242    0.259    0.272    0.408    0.426    0.439
xs1a cascode         1.120    1.103    1.090    0.942    0.913    0.891    0.707    0.693    0.685
xc1a main            0.173    0.177    0.180    0.242    0.259    0.272    0.408    0.426    0.439
xc1a cascode         1.045    1.024    1.007    0.806    0.765    0.733    0.495    0.457    0.426
xm2 main             0.173    0.176    0.179    0.241    0.257    0.271    0.407    0.425    0.438
xm2 cascode          0.374    0.381    0.385    0.392    0.386    0.380    0.323    0.319    0.317
xf2 main             0.175    0.179    0.182    0.243    0.259    0.273    0.409    0.426    0.440
xf2 cascode          1.177    1.160    1.147    0.997    0.968    0.944    0.721    0.690    0.667
xl2 main             0.175    0.178    0.181    0.243    0.259    0.273    0.409    0.427    0.440
xl2 cascode          1.000    0.997    0.994    0.932    0.916    0.902    0.763    0.745    0.731
xpx1l main           0.174    0.177    0.181    0.243    0.259    0.273    0.409    0.426    0.440
xpx1l cascode        1.177    1.160    1.147    0.998    0.968    0.945    0.721    0.690    0.667
xpx1d main           0.174    0.177    0.181    0.243    0.259    0.273    0.409    0.426    0.440
xpx1d cascode        1.177    1.160    1.147    0.998    0.968    0.945    0.722    0.691    0.669
=================  =======  =======  =======  =======  =======  =======  =======  =======  =======

The table gives the same voltages at fast_hot (run A).

=================  =======  =======  =======  =======  =======  =======  =======  =======  =======
                   16.2 nA                    162 nA                     1.62 uA
-----------------  -------------------------  -------------------------  -------------------------
Device              code 0       16       31   code 0       16       31   code 0       16       31
=================  =======  =======  =======  =======  =======  =======  =======  =======  =======
xm1a main            0.123    0.132    0.138    0.199    0.209    0.217    0.306    0.324    0.337
xm1a cascode         0.200    0.204    0.207    0.230    0.233    0.234    0.243    0.244    0.244
xf1a main            0.130    0.139    0.145    0.206    0.216    0.224    0.314    0.331    0.344
xf1a cascode         1.790    1.765    1.746    1.575    1.548    1.527    1.327    1.293    1.267
xt1a main            0.128    0.137    0.143    0.203    0.214    0.222    0.311    0.328    0.341
xt1a cascode         1.793    1.767    1.748    1.576    1.549    1.529    1.329    1.295    1.270
xh1a main            0.127    0.135    0.142    0.202    0.213    0.221    0.310    0.327    0.340
xh1a cascode         1.298    1.290    1.283    1.223    1.212    1.204    1.115    1.098    1.084
xb1a main            0.127    0.135    0.142    0.202    0.213    0.221    0.310    0.327    0.340
xb1a cascode         1.298    1.290    1.283    1.223    1.212    1.204    1.112    1.094    1.080
xs1a main            0.130    0.139    0.145    0.205    0.216    0.224    0.312    0.329    0.343
xs1a cascode         1.712    1.687    1.668    1.499    1.473    1.453    1.268    1.238    1.216
xc1a main            0.127    0.136    0.142    0.203    0.213    0.221    0.309    0.326    0.339
xc1a cascode         1.486    1.468    1.455    1.314    1.286    1.263    0.907    0.824    0.757
xm2 main             0.123    0.132    0.138    0.198    0.208    0.216    0.305    0.322    0.336
xm2 cascode          0.200    0.204    0.207    0.233    0.235    0.237    0.247    0.247    0.247
xf2 main             0.128    0.136    0.143    0.202    0.213    0.221    0.309    0.326    0.340
xf2 cascode          1.793    1.767    1.749    1.577    1.550    1.530    1.330    1.296    1.271
xl2 main             0.127    0.135    0.141    0.201    0.212    0.220    0.309    0.326    0.339
xl2 cascode          1.298    1.290    1.284    1.223    1.213    1.204    1.110    1.091    1.077
xpx1l main           0.130    0.139    0.145    0.205    0.216    0.224    0.313    0.330    0.343
xpx1l cascode        1.790    1.765    1.746    1.575    1.548    1.528    1.328    1.294    1.268
xpx1d main           0.130    0.139    0.145    0.205    0.216    0.224    0.313    0.330    0.343
xpx1d cascode        1.790    1.765    1.746    1.575    1.548    1.528    1.328    1.294    1.268
=================  =======  =======  =======  =======  =======  =======  =======  =======  =======

The branches are the m1a diode (xm1a), the feedback into x1 (xf1a), the
transfer into x2 (xt1a), the highpass and bandpass pins (xh1a, xb1a), the
test branch (xs1a), the comparator feed (xc1a), the m2 diode (xm2), the
feedback into x2 (xf2), the lowpass pin (xl2) and the two x1 sources
(xpx1l, xpx1d).

3 The 10 kHz setting at fast_hot
--------------------------------

Both rows are missed at fast_hot at the 16.2 nA setting, by the m1a and m2
diode branches (run A). There the two devices of a diode branch share
0.323 V at code 0, and vdss is 0.116 V for the main device and for the
cascode. Together the rows ask for 0.15 + 0.116 + 0.1 = 0.366 V, so no
choice of vcp can meet both. The replica divides the voltage so that both
devices stay saturated, 7 mV above vdss for the main device and 84 mV for
the cascode. At the other six points at fast_hot every main device has at
least 0.198 V and every cascode at least 0.113 V over its vdss (run A).

Meeting both rows at this point needs about 45 mV more source-gate voltage
on the main devices of the diode branches, for example denser main
devices in the in-loop mirrors. That moves their poles at the 1 MHz
setting (design note 13) and has not been tried, so headroom_main and
headroom_cascode stand missed at fast_hot.

4 Filter figures
----------------

The change leaves the 100 kHz setting where it was. At the 1 MHz setting
the cascodes of the diode branches leave triode, so the mirror poles rise
and the centre compresses less. The table compares the figures at tt before
(run C) and after (run D).

==========================================  ==========  ==========
Figure                                      Before      After
==========================================  ==========  ==========
bp_center_untrimmed, 100 kHz setting        97.874 kHz  97.861 kHz
lp_q                                        0.72589     0.72612
lp_q_mismatch, largest of 30 seeds          0.77323     0.77096
hp_peaking                                  0.305 dB    0.304 dB
stopband_excess                             6.629 dB    6.633 dB
loop_stability                              58.81 deg   58.82 deg
pole of m1a over f0, 1 MHz setting          8.4         9.6
pole of m2 over f0, 1 MHz setting           13.6        16.6
centre at the 1 MHz setting                 911.52 kHz  929.11 kHz
lowpass Q at the 1 MHz setting              0.7183      0.7088
tuning_linearity (worst ratio)              0.9313      0.9494
center_ratio_code31_1mhz (1.225 asked)      1.2116      1.2143
power, 100 kHz setting                      13.189 uW   13.101 uW
==========================================  ==========  ==========

The power falls by the 0.2 IB that the replica no longer draws. At
slow_cold and fast_hot the tuning bench reads worst ratios of 0.9571 and
0.9454 and code 31 steps of 1.2176 and 1.2129 (run D), so the step at the
1 MHz setting falls 0.6 to 1.0 % short of the 1.225 that the code asks for
at the three corners. With the previous bias the code 31 step found no
operating point at slow_cold. Gmin and source stepping failed, and the
transient operating point had not finished when the run was stopped after
17 minutes (run C).
