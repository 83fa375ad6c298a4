*------------------------------------------------------------------------------
* vq_buf.sp            Detector buffer: det, armed, keep, dout
*------------------------------------------------------------------------------
.subckt vq_buf qg aq_en det armed keep dout vdd vss

*---- stage 1: det = !qg ------------------------------------------------------
* about 4 fF on qg; PMOS-heavy, so det rises early as qg falls
XMN1   det    qg     vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMP1   det    qg     vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2

*---- stage 2: armed = !(det & aq_en) -----------------------------------------
* det NMOS on top, pulls MP4 on fast (at least 2 um)
XMN2   armed  det    na   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2
* static gate, wide so the stack stays near one 4 um device
XMN2E  na     aq_en  vss  vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4
* armed back up within the reset path
XMP2   armed  det    vdd  vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=2
* static; holds armed high in PQ mode, so MP4 stays off
XMP2E  armed  aq_en  vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1

*---- keeper drive: keep = !det -----------------------------------------------
* about 2 fF on det; drives MNK's gate and stage 3
XMN4   keep   det    vss  vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
XMP4   keep   det    vdd  vdd  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1

*---- stage 3: dout = !keep ---------------------------------------------------
* 20 fF at about 40 ps edges at ss_cold
XMN3   dout   keep   vss  vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
XMP3   dout   keep   vdd  vdd  sg13_lv_pmos  w=3u    l=0.13u  ng=2
.ends vq_buf
