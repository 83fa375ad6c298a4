* vq_core: the drawn core of the pixel: detector, n-well bias, quench and reset, wired.
* Ports: anode qg aqb rsn rstb t0 t1 t2 nw vb vdd vss
.include vq_det.sp
.include vq_nwbias.sp
.include vq_quench.sp
.include vq_reset.sp
.subckt vq_core anode qg aqb rsn rstb t0 t1 t2 nw vb vdd vss
xdet anode qg rstb nw vdd vss vq_det
xnw t0 t1 t2 nw vb vdd vss vq_nwbias
xq anode qg aqb vdd vq_quench
xr anode rsn qg vss vq_reset
* estimated wire loads (schematic only; the extracted core replaces them)
Cw_anode anode vss 5f
Cw_qg qg vss 2f
Cw_nw nw vss 1f
.ends vq_core
