*------------------------------------------------------------------------------
* vq_core.sp           Drawn core: detector, well bias, quench, reset
*------------------------------------------------------------------------------
.include vq_det.sp
.include vq_nwbias.sp
.include vq_quench.sp
.include vq_reset.sp

.subckt vq_core anode qg armed keep aqb rsn rstb aq_en t0 t1 t2 nw vb vdd vss
xdet  anode qg rstb nw vdd vss vq_det
xnw   t0 t1 t2 nw vb vdd vss vq_nwbias
xq    anode qg armed aqb aq_en vdd vq_quench
xr    anode rsn keep vss vq_reset
.ends vq_core
