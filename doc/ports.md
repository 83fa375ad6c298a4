# Ports and node names

The pixel's hierarchy, ports and the names the benches probe. Port orders here are the
subcircuit orders in `ip/`.

| block | file | ports |
|---|---|---|
| vq_det | ip/vq_det.sp | anode qg rstb nw vdd vss |
| vq_nwbias | ip/vq_nwbias.sp | t0 t1 t2 nw vb vdd vss |
| vq_quench | ip/vq_quench.sp | anode qg armed aqb aq_en vdd |
| vq_reset | ip/vq_reset.sp | anode rsn keep vss |
| vq_pq | ip/vq_pq.sp | anode vpq pq_en vdd vss |
| vq_buf | ip/vq_buf.sp | qg aq_en det armed keep dout vdd vss |
| vq_mono | ip/vq_mono.sp | det ar_en vctl rst vdd vss |
| vq_gates | ip/vq_gates.sp | rst aq_en ar_en aqb rsn rstb vdd vss |
| vq_core | ip/vq_core.sp | anode qg armed keep aqb rsn rstb aq_en t0 t1 t2 nw vb vdd vss |
| vilqar_pixel | ip/vilqar_pixel.sp | anode dout vctl vpq t0 t1 t2 aq_en ar_en pq_en vdd vb vss |

Instances: `vilqar_pixel` holds `xcore` (vq_core), `xpq`, `xbuf`, `xmono`, `xgates`; `vq_core`
holds `xdet`, `xnw`, `xq`, `xr`. A bench that instantiates the pixel as `xpix` probes
`v(xpix.qg)`, `v(xpix.det)`, `v(xpix.armed)`, `v(xpix.keep)`, `v(xpix.rst)`, `v(xpix.aqb)`,
`v(xpix.rsn)`, `v(xpix.rstb)`, `v(xpix.nw)`. vq_core is simulated extracted (flat): a bench
probes only the pixel-level nets above, never the core's inner nets (`xcore.xnw.n7`).

Polarities: qg is high while the pixel is armed and falls on a detection; det and dout are high
from a detection until qg is restored; armed = !(det & aq_en) has qg's polarity in AQ+AR
mode and stays high in PQ mode (MP4's gate); keep = !det has qg's polarity in every mode
(the keeper MNK's gate); rst is high during reset; aqb high opens the quench path
(MP3 off); rsn high turns the reset NMOS on; rstb low turns the qg pull-up on. Logic pins
(t0..t2, aq_en, ar_en, pq_en) are 0/VDD. Trim code k sets nw = VDD + k/9 (VB - VDD).
