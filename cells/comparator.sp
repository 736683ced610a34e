* ----------------------------------------------------------------------------
* comparator.sp   Hysteretic current comparator with enable
* ----------------------------------------------------------------------------
* The unit bias device is an hv MOS of w=1u l=2u, which carries IB/4 from
* pbias or nbias. Everything on vdd is hv. The lv inverter at out is the only
* thin-oxide part and sits on vddd.

.subckt comparator in en bias out vdd vddd vss

* ---- enable ---------------------------------------------------------------
xenp  enb en vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ static gate, small
xenn  enb en vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ static gate, small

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
xrq   follow_n pbias vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ one unit, IB/4 quiescent
xrn   follow_n follow_n mid vss sg13_hv_nmos w=0.4u l=1u m=10 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ wide for low Vgs, keeps xrq saturated at ss
xrp   follow_p follow_p mid mid sg13_hv_pmos w=0.4u l=1u m=10 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ own well, same as xinp
xrgd  follow_p follow_p vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow and long, lifts in towards 1.2 V
xrpd  follow_n enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ input followers off

* ---- class-AB input -------------------------------------------------------
* The input current splits between the two followers, whose product stays
* near (IB/4)^2, so in moves by only a few tens of mV at 0.7 IB.
xinn  copy_n follow_n in vss sg13_hv_nmos w=0.4u l=1u m=10 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ matches xrn
xinp  copy_p follow_p in in sg13_hv_pmos w=0.4u l=1u m=10 as=0.136p ad=0.136p ps=1.48u pd=1.48u   $ matches xrp, well tied to in against body effect
xcpd  copy_n copy_n vdd vdd sg13_hv_pmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small gate area for a fast copy node
xcnd  copy_p copy_p vss vss sg13_hv_nmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small gate area for a fast copy node
xcpu  copy_n en vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ mirror off
xcpl  copy_p enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ mirror off

* ---- current gain of 8 into sum -------------------------------------------
xmpo  src_p copy_n vdd vdd sg13_hv_pmos w=0.3u l=0.6u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ eight copies of xcpd
xmno  src_n copy_p vss vss sg13_hv_nmos w=0.3u l=0.6u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ eight copies of xcnd
xmpc  sum casc_p src_p vdd sg13_hv_pmos w=0.3u l=0.5u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ eight copies of xcp2
xmnc  sum casc_n src_n vss sg13_hv_nmos w=0.3u l=0.5u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ eight copies of xcn2

* ---- cascode gates --------------------------------------------------------
* Each stack repeats a mirror diode and one cascode finger at IB/4, so the
* mirror outputs sit at the diode voltage and the systematic offset of the
* two copies stays below 0.001 IB.
xcp1  cp1 cp1 vdd vdd sg13_hv_pmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as xcpd
xcp2  casc_p casc_p cp1 vdd sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one cascode finger
xcp3  casc_p nbias vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ one unit, IB/4
xcn3  casc_n pbias vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ one unit, IB/4
xcn2  casc_n casc_n cn1 vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one cascode finger
xcn1  cn1 cn1 vss vss sg13_hv_nmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as xcnd

* ---- hysteresis -----------------------------------------------------------
* IB/13 is switched into sum while out is low and half of it is always drawn,
* which gives about 0.007 IB of hysteresis at the input. The sink is copied from a
* twin of the source to keep the two halves equal. The switch is an NMOS
* driven by decide, so its gate charge kicks sum towards the new state.
xhs   hyst pbias vdd vdd sg13_hv_pmos w=1u l=6.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ unit over 3.25, IB/13
xhr   hnref pbias vdd vdd sg13_hv_pmos w=1u l=6.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ twin of xhs
xhd   hnref hnref vss vss sg13_hv_nmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ two units, halves the copy
xhk   sum hnref vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ one unit, constant half
xhw   hyst decide sum vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum switch on sum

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
* The output copies are 2 um long to keep the systematic offset near
* 0.001 IB. decide swings rail to rail with twice the tail current.
xdp1  pd1 sum tail vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ 1 um long for matching
xdp2  pd2 ref tail vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ twin of xdp1
xdt   tail nbias vss vss sg13_hv_nmos w=1u l=2u m=12 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ twelve units, 3 IB for speed
xp1d  pd1 pd1 vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ diode load
xp2d  pd2 pd2 vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ diode load
xp1o  decide pd1 vdd vdd sg13_hv_pmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ gain of 2
xp2o  nd2 pd2 vdd vdd sg13_hv_pmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ gain of 2
xn2d  nd2 nd2 vss vss sg13_hv_nmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ diode
xn2o  decide nd2 vss vss sg13_hv_nmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ 1:1 copy
xp1u  pd1 en vdd vdd sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u             $ loads off
xp2u  pd2 en vdd vdd sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u             $ loads off
xn2l  nd2 enb vss vss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u            $ copy off

* ---- decide -------------------------------------------------------------
xdpu  decide en vdd vdd sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ decide high when off
xdip  decide_b decide vdd vdd sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum load on decide
xdin  decide_b decide vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum load on decide

* ---- output in the vddd domain --------------------------------------------
* The hv NAND runs from vddd and takes vdd-level gates, so it is the level
* shifter. Its en input keeps out low while vdd is still absent.
xqp1  outb en vddd vddd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ pulls up at 1.08 V, gate fully on at 0
xqp2  outb decide_b vddd vddd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xqp1
xqn1  outb en stack vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ gate at vdd, strong
xqn2  stack decide_b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ gate at vdd, strong
xop   out outb vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ drives 10 fF plus a gate in a few ns
xon   out outb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ half of xop for a mid threshold

* ---- estimated wire loads -------------------------------------------------
cwin      in       vss 2f
cwfn      follow_n vss 1f
cwfp      follow_p vss 1f
cwmid     mid      vss 1f
cwcn      copy_n   vss 1f
cwcp      copy_p   vss 1f
cwsp      src_p    vss 0.5f
cwsn      src_n    vss 0.5f
cwsum     sum      vss 2f
cwhyst    hyst     vss 0.5f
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
* The well of xinp sits on in and the well of xfp on sum.
cwwin     in       vss 2f
cwwsum    sum      vss 1f
.ends comparator
