*------------------------------------------------------------------------------
* vq_quench.sp         Active-quench PMOS path
*------------------------------------------------------------------------------
.subckt vq_quench anode qg armed aqb aq_en vdd

*---- series switch -----------------------------------------------------------
* about twice MP2 + MP4; static during an event, so no load on qg
XMP3  x      aqb    vdd  vdd  sg13_lv_pmos  w=30u    l=0.13u  ng=12

*---- quench devices ----------------------------------------------------------
* light (about 5 fF on qg): starts the quench until armed falls
XMP2  anode  qg     x    vdd  sg13_lv_pmos  w=3u     l=0.13u  ng=2
* bulk of the quench width, one stage after qg
XMP4  anode  armed  x    vdd  sg13_lv_pmos  w=10.5u  l=0.13u  ng=6

*---- PQ mode: x held at VDD, no net charge from the anode --------------------
* about 0.1 uA, a small offset on MN4's recovery; x charges in about 300 ns
XMPX  x      aq_en  vdd  vdd  sg13_lv_pmos  w=0.15u  l=20u    ng=1
.ends vq_quench
