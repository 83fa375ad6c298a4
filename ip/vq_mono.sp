*------------------------------------------------------------------------------
* vq_mono.sp           Hold-off and reset monostable, vctl-starved
*------------------------------------------------------------------------------
.subckt vq_mono det ar_en vctl rst latch vdd vss

*---- trigger: en = det & ar_en & !latch --------------------------------------
XMPT1   enb   det    vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMPT2   enb   ar_en  vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMPT3   enb   qb     vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMNT1   enb   det    nt1  vss  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1
XMNT2   nt1   ar_en  nt2  vss  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1
XMNT3   nt2   qb     vss  vss  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1
XMPT4   en    enb    vdd  vdd  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1
XMNT4   en    enb    vss  vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1

*---- hold-off timer h --------------------------------------------------------
* recharges Ch within the shortest reset
XMPH    h     en     vdd  vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=2
XMNHS   h     en     hx   vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
* two short NMOS in series (halo Vt, stack effect): the range and the shortest dead time
XMNHC1  hx    vctl   hy   vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XMNHC2  hy    vctl   vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
* floor leg, on once f passes its Vt; 0.6 um^2 for matching
XMNFT   hx    f      vss  vss  sg13_lv_nmos  w=0.6u   l=1u     ng=1
* kit MIM, 6.2 x 6.2 um = 58 fF
XCH     h     vss              cap_cmim      w=6.2u   l=6.2u

*---- floor timer f -----------------------------------------------------------
* Sets the longest hold-off (vctl = 0 V) in place of subthreshold starving: about
* Cf Vt(MNFT) / I(MPF), 56 ns (ff_hot) to 178 ns (ss_cold).
XMPFI   enf   en     vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMNFI   enf   en     vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMPFS   sf    enf    vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
* Keep L at 5 um or less: a longer channel delays its current by its transit time (about 4 ns
* at 5 um, growing as L^2) and trades charge with its node when switched.
* strong inversion, gate on VSS: 0.6 to 1.8 uA over the corners
XMPF    f     vss    sf   vdd  sg13_lv_pmos  w=0.15u  l=5u     ng=1
* clears Cf within the shortest reset
XMNFR   f     enf    vss  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1
* kit MIM, 13.5 x 13.5 um = 276 fF; may lie over the logic
XCF     f     vss              cap_cmim      w=13.5u  l=13.5u

*---- threshold on h: hs, trips about |Vtp| + 0.1 V below VDD -----------------
XMPHT   hs    h      vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
* The pull-down is fixed: a vctl-gated one tripped early at vctl's low end.
* weak: bounds the crowbar to about 1 uA
XMNHT   hs    vdd    vss  vss  sg13_lv_nmos  w=0.15u  l=10u    ng=1
* hs down hard while h is precharged
XMNHE   hs    enb    vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1

*---- Schmitt trigger: hs to sb, the latch's set (active low) -----------------
* hs ramps slowly at vctl's low end
XMPS1   hsp   hs     vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMPS2   sb    hs     hsp  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMNS2   sb    hs     hsn  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMNS1   hsn   hs     vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMPS3   hsp   sb     vss  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XMNS3   hsn   sb     vdd  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

*---- set-dominant latch = !(sb & n1) -----------------------------------------
* n1 = !(latch & tob & a & ar_en); clear = timeout | (minimum width & !det) | !ar_en
XMPL1   latch sb     vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
XMPL2   latch n1     vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
XMNL1   latch sb     nl1  vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1
XMNL2   nl1   n1     vss  vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1
XMPM1   n1    latch  vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMPM2   n1    tob    vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMPM3   n1    a      vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMPM4   n1    ar_en  vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMNM1   n1    latch  nm1  vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1
XMNM2   nm1   tob    nm2  vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1
XMNM3   nm2   a      nm3  vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1
XMNM4   nm3   ar_en  vss  vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1

*---- output: qb = !latch, rst = !qb ------------------------------------------
* rst drives vq_gates (about 1 fF) and the wire
XMPQ1   qb    latch  vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
XMNQ1   qb    latch  vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XMPQ2   rst   qb     vdd  vdd  sg13_lv_pmos  w=0.8u   l=0.13u  ng=1
XMNQ2   rst   qb     vss  vss  sg13_lv_nmos  w=0.4u   l=0.13u  ng=1

*---- minimum reset width: four long inverters --------------------------------
* about 0.3 ns at tt
XMPW1   w1    latch  vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.4u   ng=1
XMNW1   w1    latch  vss  vss  sg13_lv_nmos  w=0.15u  l=0.4u   ng=1
XMPW2   w2    w1     vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.4u   ng=1
XMNW2   w2    w1     vss  vss  sg13_lv_nmos  w=0.15u  l=0.4u   ng=1
XMPW3   w3    w2     vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.4u   ng=1
XMNW3   w3    w2     vss  vss  sg13_lv_nmos  w=0.15u  l=0.4u   ng=1
XMPW4   minw  w3     vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.4u   ng=1
XMNW4   minw  w3     vss  vss  sg13_lv_nmos  w=0.15u  l=0.4u   ng=1

*---- reset end: a = !(minw & !det) -------------------------------------------
XMPD    detb  det    vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMND    detb  det    vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMPA1   a     minw   vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMPA2   a     detb   vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMNA1   a     minw   na   vss  sg13_lv_nmos  w=0.4u   l=0.13u  ng=1
XMNA2   na    detb   vss  vss  sg13_lv_nmos  w=0.4u   l=0.13u  ng=1

*---- reset timeout timer r ---------------------------------------------------
* Timeout at least 1.5x the reset path (rst up to armed up) at vctl = VDD: 1.64 against
* 0.95 ns at tt, 2.65 against 1.48 ns at ss_cold (design/delay.py); 3 to 7 ns at vctl = 0 V.
XMPR    r     latch  vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
XMNRS   r     latch  rx   vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
* minimum width, weak
XMNRC   rx    vctl   vss  vss  sg13_lv_nmos  w=0.15u  l=1u     ng=1
* floor leg, about 1/4 of MNRC at VDD
XMNRF   rx    vdd    vss  vss  sg13_lv_nmos  w=0.15u  l=4u     ng=1
* kit MIM, 4.4 x 4.4 um = 29 fF
XCR     r     vss              cap_cmim      w=4.4u   l=4.4u

*---- threshold on r: to, high at the timeout ---------------------------------
XMPU    to    r      vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
XMNUC   to    vdd    vss  vss  sg13_lv_nmos  w=0.15u  l=10u    ng=1
* to down while latch is low
XMNUE   to    qb     vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1

*---- Schmitt trigger: to to tob ----------------------------------------------
XMPR1   tsp   to     vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.25u  ng=1
XMPR2   tob   to     tsp  vdd  sg13_lv_pmos  w=0.3u   l=0.25u  ng=1
XMNR2   tob   to     tsn  vss  sg13_lv_nmos  w=0.15u  l=0.25u  ng=1
XMNR1   tsn   to     vss  vss  sg13_lv_nmos  w=0.15u  l=0.25u  ng=1
XMPR3   tsp   tob    vss  vdd  sg13_lv_pmos  w=0.15u  l=0.25u  ng=1
XMNR3   tsn   tob    vdd  vss  sg13_lv_nmos  w=0.15u  l=0.25u  ng=1
.ends vq_mono
