*------------------------------------------------------------------------------
* vq_det.sp            Low-threshold detection inverter
*------------------------------------------------------------------------------
.subckt vq_det anode qg rstb nw vdd vss

*---- detector ----------------------------------------------------------------
* L 0.4 um: more current per anode fF than 0.5 um, less droop than 0.3 um
XMN1  qg  anode  vss  vss  sg13_lv_nmos  w=16u    l=0.4u   ng=4
* minimum width; L sets VM (279 mV at sf_cold, code 7); well on the trimmed nw
XMP1  qg  anode  vdd  nw   sg13_lv_pmos  w=0.15u  l=2u     ng=1

*---- reset pull-up -----------------------------------------------------------
* under 1 fF on qg
XMPU  qg  rstb   vdd  vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
.ends vq_det
