*------------------------------------------------------------------------------
* frame.sp             Bench frame: pixel, bench SPAD, pins, load
*------------------------------------------------------------------------------
* The deck drives trig, the mode pins (benches/lib/modes.sp or its own), the trim pins
* (benches/lib/replica.sp) and the rails (benches/lib/rails.sp or its own).

*---- defaults: vctl, vpq and SPAD leakage ------------------------------------
.param vctlv={vdd} vpqv=0.6 ileak=0

*---- device under test -------------------------------------------------------
.include ../../ip/vilqar_pixel.sp
.include spad.sp
xspad k anode trig spad ileak={ileak}
xpix anode dout vctl vpq t0 t1 t2 aq_en ar_en pq_en vdd vb 0 vilqar_pixel
Cdout dout 0 20f

*---- wire loads between the blocks ------------------------------------------
* Estimates for a schematic pixel, set by hand runs only (signoff sim ... --schematic --at
* wires=1): an extracted pixel carries its own wiring.
.param wires=0
.param cw={wires*1f}
.if (wires == 1)
Cw_det    xpix.det    0  {cw}
Cw_rst    xpix.rst    0  {cw}
Cw_aqb    xpix.aqb    0  {2*cw}
Cw_rsn    xpix.rsn    0  {2*cw}
Cw_rstb   xpix.rstb   0  {cw}
Cw_armed  xpix.armed  0  {2*cw}
Cw_keep   xpix.keep   0  {2*cw}
.endif

*---- analog pins through 1 kOhm ----------------------------------------------
Vctl vctl_s 0 {vctlv}
Rctl vctl_s vctl 1k
Vpq vpq_s 0 {vpqv}
Rpq vpq_s vpq 1k
