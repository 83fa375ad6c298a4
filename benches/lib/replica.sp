* replica.sp: the replica core that the global trim search (benches/lib/trim.cmd) works on,
* and the trim pins' sources. Bench equipment, not IP. Include it once from a deck that also
* includes ip/vq_core.sp (directly or through ip/vilqar_pixel.sp) and gets .param vdd and vb.
*
* What it adds to the deck:
*   .param c0 c1 c2        the trim code's bits (t0 = LSB), 0 or 1; trim.cmd sets them
*   Vt0 Vt1 Vt2            nets t0 t1 t2 at {cK*vdd}: wire the pixel's trim pins to these nets,
*                          so the pixel and the replica share the code (the trim is global)
*   xrep (vq_core)         the replica: anode rep_a forced by Vrep (DC), armed = keep =
*                          aqb = aq_en = VDD (quench path open, keeper on), rsn = 0 (reset
*                          off), rstb = VDD (pull-up off); its output is rep_qg, its well
*                          rep_nw
*   Vrepdd, Vrepvb         the replica's own VDD and VB sources (rep_vdd, rep_vb), so that a
*                          deck measuring the pixel's rail currents does not see the replica's
*                          string current
*   trim_vdd               a vector in the 'const' plot holding VDD (.csparam)
*   .param replica         1 builds the replica (trim.cmd sets it for its sweeps alone), 0 leaves
*                          it out, so that a deck's transients solve the pixel alone
.param c0=0 c1=0 c2=0 replica=0
.csparam trim_vdd={vdd}
Vt0 t0 0 {c0*vdd}
Vt1 t1 0 {c1*vdd}
Vt2 t2 0 {c2*vdd}
.if (replica == 1)
Vrepdd rep_vdd 0 {vdd}
Vrepvb rep_vb 0 {vb}
Vrep rep_a 0 0
xrep rep_a rep_qg rep_vdd rep_vdd rep_vdd 0 rep_vdd rep_vdd t0 t1 t2 rep_nw rep_vb rep_vdd 0 vq_core
.endif
