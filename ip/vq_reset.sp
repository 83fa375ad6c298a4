*------------------------------------------------------------------------------
* vq_reset.sp          Active-reset NMOS and anode keeper
*------------------------------------------------------------------------------
.subckt vq_reset anode rsn keep vss

*---- active reset ------------------------------------------------------------
* Ron at most 0.3 kOhm at fs_hot against a full avalanche
XMN2  anode  rsn   vss  vss  sg13_lv_nmos  w=4u     l=0.13u  ng=2

*---- keeper ------------------------------------------------------------------
* at least 10x the 1 nA leakage, at most 5 uA; gate keep, off qg
XMNK  anode  keep  vss  vss  sg13_lv_nmos  w=0.15u  l=6u
.ends vq_reset
