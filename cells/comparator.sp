* ----------------------------------------------------------------------------
* comparator.sp   Auto-zeroed hysteretic current comparator
* ----------------------------------------------------------------------------
* The unit bias device is an hv MOS of w=1u l=2u, which carries IB/4 from
* pbias or nbias. Everything on vdd is hv. The lv inverter at out is the only
* thin-oxide part and sits on vddd.

.subckt comparator in en test bias out vdd vddd vss

* ---- enable ---------------------------------------------------------------
xenp  enb en vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ static gate, small
xenn  enb en vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ static gate, small

* ---- null phase -----------------------------------------------------------
* sample is high while en is high and test is low. The NOR trips near 0.7 V
* of a rising test, so the correction is held before the filter's own mode
* switches move the feed.
xsp1  nor_mid test vdd     vdd sg13_hv_pmos w=0.3u l=2u   as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak pull-up sets the low threshold
xsp2  sample  enb  nor_mid vdd sg13_hv_pmos w=0.3u l=2u   as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ in series with xsp1
xsn1  sample  test vss     vss sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ strong, trips early on test
xsn2  sample  enb  vss     vss sg13_hv_nmos w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ as xsn1
xsip  sample_b sample vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ static gate, small
xsin  sample_b sample vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ static gate, small

* ---- bias lines -----------------------------------------------------------
* The switch breaks the pin path when en is low, so the bias bank's sink
* cannot draw current from vdd through the pull-up.
xbd   pbias pbias vdd vdd sg13_hv_pmos w=1u l=2u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ four units take IB, pin near vdd - 0.7 V
xbsw  bias enb pbias vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ few mV drop at IB with gate at 0
xbpu  pbias en vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ holds every PMOS source off
xnbs  nbias pbias vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ one unit, IB/4 into the NMOS line
xnbd  nbias nbias vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ NMOS unit diode
xnbpd nbias enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ holds every NMOS sink off

* ---- input level replica --------------------------------------------------
* mid sets the rest level of in, Vgs of xrgd plus Vsg of xrp (1.13 V at 27 C).
xrq   follow_n pbias vdd vdd sg13_hv_pmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ two units, IB/2 for a fast in node
xrn   follow_n follow_n mid vss sg13_hv_nmos w=0.4u l=1u m=10 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ wide for low Vgs, keeps xrq saturated at ss
xrp   follow_p follow_p mid mid sg13_hv_pmos w=0.4u l=1u m=10 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ own well, same as xinp
xrgd  follow_p follow_p vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow and long, lifts in towards 1.2 V
xrpd  follow_n enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ input followers off
xinl  in enb vss vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ in low when off, the feed is parked then

* ---- class-AB input -------------------------------------------------------
* The input current splits between the two followers, whose product stays
* near (IB/2)^2, so in moves by only a few tens of mV at 0.7 IB.
xinn  copy_n follow_n in vss sg13_hv_nmos w=0.4u l=1u m=10 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ matches xrn
xinp  copy_p follow_p in in sg13_hv_pmos w=0.4u l=1u m=10 as=0.136p ad=0.136p ps=1.48u pd=1.48u   $ matches xrp, well tied to in against body effect
xcpd  copy_n copy_n vdd vdd sg13_hv_pmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small gate area for a fast copy node
xcnd  copy_p copy_p vss vss sg13_hv_nmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small gate area for a fast copy node
xcpu  copy_n en vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ mirror off
xcpl  copy_p enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ mirror off

* ---- offset memory --------------------------------------------------------
* A source-coupled pair returns I(xma) - I(xmb) to in. Its gates are mem and
* mem_ref, with the hold capacitor between them, so an empty capacitor means
* no correction and only the difference has to be acquired after en rises.
* mem_ref is a follower of the input replica, stiff enough to take the
* charging current of the capacitor while the null slews.
xmf   vdd   follow_n mem_ref vss sg13_hv_nmos w=0.4u l=1u m=10 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ as xrn, mem_ref near mid
xmfs  mem_ref nbias vss vss sg13_hv_nmos w=1u l=2u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ four units, IB, sinks the slew current
xmfl  mem_ref enb vss vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u      $ reference low when off
xma   mem_d mem mem_s vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ long, low gm for a slow null loop
xmb   in    mem_ref mem_s vss sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ twin of xma
xmt   mem_s nbias vss vss sg13_hv_nmos w=1u l=2u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ four units, IB, so +-IB of range
xmd   mem_d mem_d vdd vdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ diode, error inside the loop
xmc   in    mem_d vdd vdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ copy into in
xmdu  mem_d en vdd vdd sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u         $ copy off
xch   mem mem_ref cap_cmim w=52u l=52u                                                           $ 4 pF, slow loop and small droop

* ---- null switches --------------------------------------------------------
* The dummy is the same device with drain and source on mem. It turns on
* after xaw has opened and takes back most of the charge that xaw leaves.
xaw   balance sample   mem vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum sampling switch
xad   mem  sample_b mem vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ dummy of xaw
xaz   mem  enb mem_ref  vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ empties the capacitor while off

* ---- current gain of 8 into sum -------------------------------------------
xmpo  src_p copy_n vdd vdd sg13_hv_pmos w=0.3u l=0.6u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ eight copies of xcpd
xmno  src_n copy_p vss vss sg13_hv_nmos w=0.3u l=0.6u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ eight copies of xcnd
xmpc  sum casc_p src_p vdd sg13_hv_pmos w=0.3u l=0.5u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ eight copies of xcp2
xmnc  sum casc_n src_n vss sg13_hv_nmos w=0.3u l=0.5u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ eight copies of xcn2

* ---- cascode gates --------------------------------------------------------
* Each stack repeats a mirror diode and one cascode finger at IB/2, so the
* mirror outputs sit at the diode voltage.
xcp1  cp1 cp1 vdd vdd sg13_hv_pmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as xcpd
xcp2  casc_p casc_p cp1 vdd sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one cascode finger
xcp3  casc_p nbias vss vss sg13_hv_nmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ two units, IB/2
xcn3  casc_n pbias vdd vdd sg13_hv_pmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ two units, IB/2
xcn2  casc_n casc_n cn1 vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one cascode finger
xcn1  cn1 cn1 vss vss sg13_hv_nmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as xcnd

* ---- hysteresis -----------------------------------------------------------
* IB/30 is steered into sum while out is low and into a two-diode dump near
* the level of sum otherwise, and half of it is always drawn. The switches
* take the buffered decide, so the hysteresis acts with the edge of out and
* hyst does not charge up and kick sum. Both paths are open during the null,
* so the null settles on the middle of the two thresholds.
xhs   hyst_s pbias vdd vdd sg13_hv_pmos w=1u l=15u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ unit over 7.5, IB/30
xhr   hnref pbias vdd vdd sg13_hv_pmos w=1u l=15u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ twin of xhs
xhd   hnref hnref vss vss sg13_hv_nmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ two units, halves the copy
xhk   hyst_k hnref vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ one unit, constant half
xhe   hyst_s sample_b hyst vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, closed in hold
xke   sum sample_b hyst_k vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum, closed in hold
xhw   hyst decide_c sum vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ minimum switch on sum
xhx   hyst decide_b dump vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ twin of xhw
xhd1  dump dump dump_m vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u      $ long diode, about 0.6 V at IB/30
xhd2  dump_m dump_m vss vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as xhd1

* ---- load of sum ----------------------------------------------------------
* A second replica, built like the input one, sets the gates of two small
* followers that hold sum at ref with IB/20 each. sum is then a transimpedance
* of about 2 MOhm that compresses large inputs to about +-150 mV. The gates
* must not be shared with the input followers: coupling through them closes
* a slow loop around sum that makes out chatter.
xsq   load_n pbias vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ one unit, IB/4
xsn   load_n load_n ref vss sg13_hv_nmos w=0.4u l=1u m=10 as=0.136p ad=0.136p ps=1.48u pd=1.48u    $ as xrn
xsp   load_p load_p ref ref sg13_hv_pmos w=0.4u l=1u m=10 as=0.136p ad=0.136p ps=1.48u pd=1.48u    $ as xrp
xsg   load_p load_p vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u           $ as xrgd
xspl  load_n enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ load followers off
xfn   vdd load_n sum vss sg13_hv_nmos w=0.4u l=1u m=2 as=0.136p ad=0.136p ps=1.48u pd=1.48u        $ two fingers of xsn, IB/20
xfp   vss load_p sum sum sg13_hv_pmos w=0.4u l=1u m=2 as=0.136p ad=0.136p ps=1.48u pd=1.48u        $ two fingers of xsp, own well on sum
xspd  sum enb vss vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u             $ sum low when off

* ---- comparator, sum against ref ------------------------------------------
* decide swings rail to rail with twice the tail current.
xdp1  pd1 sum tail vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ 1 um long for matching
xdp2  pd2 ref tail vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ twin of xdp1
xdt   tail nbias vss vss sg13_hv_nmos w=1u l=2u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ sixteen units, 4 IB for speed
xp1d  pd1 pd1 vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ diode load
xp2d  pd2 pd2 vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ diode load
xp1o  decide pd1 vdd vdd sg13_hv_pmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ gain of 2
xp2o  nd2 pd2 vdd vdd sg13_hv_pmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ gain of 2
xn2d  nd2 nd2 vss vss sg13_hv_nmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ diode
xn2o  decide nd2 vss vss sg13_hv_nmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ 1:1 copy
xp1u  pd1 en vdd vdd sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u             $ loads off
xp2u  pd2 en vdd vdd sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u             $ loads off
xn2l  nd2 enb vss vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u            $ copy off

* ---- null transconductor --------------------------------------------------
* Both sides of the pair are copied through the same small PMOS, so the
* balance that the null reaches is the balance of xdp1 and xdp2 themselves.
xnp1  balance pd1 vdd vdd sg13_hv_pmos w=0.6u l=4.8u as=0.2p ad=0.2p ps=1.88u pd=1.88u       $ a quarter of xp1d, area for matching
xnp2  nn      pd2 vdd vdd sg13_hv_pmos w=0.6u l=4.8u as=0.2p ad=0.2p ps=1.88u pd=1.88u       $ twin of xnp1
xnnd  nn      nn  vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ diode, area for matching
xnno  balance nn  vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ 1:1 copy
xnnl  nn      enb vss vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ copy off

* ---- decide -------------------------------------------------------------
* decide is held high, and out low, while test is low. It is released near
* 1.8 V of a rising test, after the hold and the hysteresis, so every test
* mode starts with out low.
xdpu  decide en vdd vdd sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ decide high when off
xdnu  decide test vdd vdd sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ decide high during the null
xdip  decide_b decide vdd vdd sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum load on decide
xdin  decide_b decide vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum load on decide
xdcp  decide_c decide_b vdd vdd sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives the hysteresis switch only
xdcn  decide_c decide_b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xdcp

* ---- output in the vddd domain --------------------------------------------
* The hv inverter runs from vddd and takes the vdd-level decide_b, so it is
* the level shifter. decide is held high whenever en is low, and decide_b
* stays low while vdd is absent, so out is low in both cases.
xqp   outb decide_b vddd vddd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ pulls up at 1.08 V, gate fully on at 0
xqn   outb decide_b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ gate at vdd, strong
xop   out outb vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u       $ drives 10 fF plus a gate in a few ns
xon   out outb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u         $ half of xop for a mid threshold

* ---- estimated wire loads -------------------------------------------------
cwin      in       vss 3f
cwfn      follow_n vss 1f
cwfp      follow_p vss 1f
cwmid     mid      vss 1f
cwmref    mem_ref  vss 2f
cwcn      copy_n   vss 1f
cwcp      copy_p   vss 1f
cwsp      src_p    vss 0.5f
cwsn      src_n    vss 0.5f
cwsum     sum      vss 2f
cwhyst    hyst     vss 0.5f
cwhs      hyst_s   vss 0.5f
cwhk      hyst_k   vss 0.5f
cwdump    dump     vss 0.5f
cwdecc    decide_c vss 1f
cwln      load_n   vss 1f
cwlp      load_p   vss 1f
cwref     ref      vss 1f
cwpd1     pd1      vss 1f
cwpd2     pd2      vss 1f
cwnd2     nd2      vss 1f
cwtail    tail     vss 1f
cwdecide  decide   vss 2f
cwdecb    decide_b vss 2f
cwoutb    outb     vss 1f
cwenb     enb      vss 2f
cwpbias   pbias    vss 5f
cwnbias   nbias    vss 3f
cwbal     balance  vss 1f
cwnn      nn       vss 0.5f
cwmem     mem      vss 2f
cwmems    mem_s    vss 1f
cwmemd    mem_d    vss 1f
cwsamp    sample   vss 1f
cwsampb   sample_b vss 1f
cwnor     nor_mid  vss 0.5f
* The well of xinp sits on in and the well of xfp on sum. The bottom plate
* of xch, about 1% of the capacitor, sits on mem_ref.
cwwin     in       vss 2f
cwwsum    sum      vss 1f
cwplate   mem_ref  vss 40f
.ends comparator
