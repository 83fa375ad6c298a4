* Bench frame: the whole pixel with the bench SPAD, its rails and its pins.
* Bench equipment, not IP. A deck that includes it sets these parameters (defaults below):
*   vctlv        the dead-time control pin vctl in volts
*   vpqv         the passive-quench gate pin vpq in volts (used in PQ mode)
*   ileak        the bench SPAD's junction leakage into the anode (0 or 1 nA)
* and drives the SPAD's trigger node trig itself (photon pulses: 0/1 V, 20 ps, 10 ps edges).
* The mode pins aq_en, ar_en, pq_en are the deck's (benches/lib/modes.sp holds them static).
* The trim pins t0 t1 t2 come from benches/lib/replica.sp (the trim search's replica and the
* code's sources, params c0 c1 c2). The rails VDD, VB and the cathode k are the deck's (benches/lib/rails.sp holds them static).
* Pins are fed through 1 kOhm; dout drives 20 fF.
* Probes: v(anode), v(dout), v(xpix.qg), v(xpix.det), v(xpix.rst), v(xpix.nw), v(xspad.s)
* (avalanche on above 0.5), v(xspad.q) (charge through the junction, fC).
.param vctlv={vdd} vpqv=0.6 ileak=0
.include ../../ip/vilqar_pixel.sp
.include spad.sp
xspad k anode trig spad ileak={ileak}
xpix anode dout vctl vpq t0 t1 t2 aq_en ar_en pq_en vdd vb 0 vilqar_pixel
Cdout dout 0 20f
* analog pins through 1 kOhm
Vctl vctl_s 0 {vctlv}
Rctl vctl_s vctl 1k
Vpq vpq_s 0 {vpqv}
Rpq vpq_s vpq 1k
