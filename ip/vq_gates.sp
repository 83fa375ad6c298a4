*------------------------------------------------------------------------------
* vq_gates.sp          Break-before-make drive of aqb, rsn, rstb
*------------------------------------------------------------------------------
.subckt vq_gates rst aq_en ar_en aqb rsn rstb vdd vss

*---- gn = !(rst & ar_en) -----------------------------------------------------
* about 1 fF on each input
XMPA1  gn    rst    vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XMPA2  gn    ar_en  vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XMNA1  gn    rst    na   vss  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1
XMNA2  na    ar_en  vss  vss  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1

*---- g = !gn -----------------------------------------------------------------
XMPB   g     gn     vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMNB   g     gn     vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

*---- n = !(g | rsn) ----------------------------------------------------------
* feedback from rsn: aqb stays high until rsn has fallen
XMPC1  nc    g      vdd  vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=1
XMPC2  n     rsn    nc   vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=1
XMNC1  n     g      vss  vss  sg13_lv_nmos  w=1.2u  l=0.13u  ng=1
XMNC2  n     rsn    vss  vss  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1

*---- aqb = !(aq_en & n) ------------------------------------------------------
* drives MP3's gate, about 60 fF
XMPD1  aqb   aq_en  vdd  vdd  sg13_lv_pmos  w=3u    l=0.13u  ng=2
XMPD2  aqb   n      vdd  vdd  sg13_lv_pmos  w=3u    l=0.13u  ng=2
* quench path closed about 80 ps after rsn falls
XMND1  aqb   n      nd   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2
XMND2  nd    aq_en  vss  vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2

*---- rstb = !(g & aqb) -------------------------------------------------------
* feedback from aqb: rstb falls only once aqb is high; about 5 fF load
XMPE1  rstb  g      vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XMPE2  rstb  aqb    vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XMNE1  rstb  aqb    ne   vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
XMNE2  ne    g      vss  vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1

*---- rsn = !rstb -------------------------------------------------------------
* MN2's gate, about 8 fF, at about 40 ps edges
XMPF   rsn   rstb   vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMNF   rsn   rstb   vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
.ends vq_gates
