*------------------------------------------------------------------------------
* replica.sp           Trim replica core and trim pin sources
*------------------------------------------------------------------------------
* The replica is built for trim.cmd's sweeps alone (replica = 1), so that a deck's transients
* solve the pixel alone. It has rails of its own, so that a deck measuring the pixel's rail
* currents does not see its string current.

*---- trim code: c0 = LSB, shared by pixel and replica ------------------------
.param c0=0 c1=0 c2=0 replica=0
.csparam trim_vdd={vdd}
Vt0 t0 0 {c0*vdd}
Vt1 t1 0 {c1*vdd}
Vt2 t2 0 {c2*vdd}

*---- replica: quench path open, reset off, anode on Vrep ---------------------
.if (replica == 1)
Vrepdd rep_vdd 0 {vdd}
Vrepvb rep_vb 0 {vb}
Vrep rep_a 0 0
xrep rep_a rep_qg rep_vdd rep_vdd rep_vdd 0 rep_vdd rep_vdd t0 t1 t2 rep_nw rep_vb rep_vdd 0 vq_core
.endif
