# Vilqar ports and node names

## 1 Hierarchy and ports

The pixel `vilqar_pixel` contains the core `vq_core` and four further blocks, and the core
contains the detector, the n-well bias, the quench and the reset blocks. The table gives each
block with its instance name and its ports, in the order of its subcircuit in `ip/`.

| block        | instance in  | instance | file               | ports                                                         |
|--------------|--------------|----------|--------------------|---------------------------------------------------------------|
| vilqar_pixel | (top)        |          | ip/vilqar_pixel.sp | anode dout vctl vpq t0 t1 t2 aq_en ar_en pq_en vdd vb vss     |
| vq_core      | vilqar_pixel | xcore    | ip/vq_core.sp      | anode qg armed keep aqb rsn rstb aq_en t0 t1 t2 nw vb vdd vss |
| vq_pq        | vilqar_pixel | xpq      | ip/vq_pq.sp        | anode vpq pq_en vdd vss                                       |
| vq_buf       | vilqar_pixel | xbuf     | ip/vq_buf.sp       | qg aq_en det armed keep dout vdd vss                          |
| vq_mono      | vilqar_pixel | xmono    | ip/vq_mono.sp      | det ar_en vctl rst vdd vss                                    |
| vq_gates     | vilqar_pixel | xgates   | ip/vq_gates.sp     | rst aq_en ar_en aqb rsn rstb vdd vss                          |
| vq_det       | vq_core      | xdet     | ip/vq_det.sp       | anode qg rstb nw vdd vss                                      |
| vq_nwbias    | vq_core      | xnw      | ip/vq_nwbias.sp    | t0 t1 t2 nw vb vdd vss                                        |
| vq_quench    | vq_core      | xq       | ip/vq_quench.sp    | anode qg armed aqb aq_en vdd                                  |
| vq_reset     | vq_core      | xr       | ip/vq_reset.sp     | anode rsn keep vss                                            |

## 2 Internal nets and polarities

The table lists the pixel-level nets that a bench probes, and their polarities. A bench that
instantiates the pixel as `xpix` probes them as `v(xpix.qg)`, `v(xpix.det)` and so on.

| net   | probe         | polarity and function                                                  |
|-------|---------------|------------------------------------------------------------------------|
| qg    | v(xpix.qg)    | high while the pixel is armed, falls on a detection                    |
| det   | v(xpix.det)   | high from a detection until qg is restored                             |
| armed | v(xpix.armed) | gate of MP4, !(det & aq_en). Follows qg in AQ+AR mode, high in PQ mode |
| keep  | v(xpix.keep)  | gate of the keeper MNK, !det. Follows qg in all modes                  |
| rst   | v(xpix.rst)   | high during reset                                                      |
| aqb   | v(xpix.aqb)   | high opens the quench path (MP3 off)                                   |
| rsn   | v(xpix.rsn)   | high turns the reset NMOS on                                           |
| rstb  | v(xpix.rstb)  | low turns the qg pull-up on                                            |
| nw    | v(xpix.nw)    | n-well bias, set by the trim code (below)                              |

Like det, the pin dout is high from a detection until qg is restored. The logic pins (t0 to t2,
aq_en, ar_en and pq_en) swing between 0 and VDD. Trim code k sets nw = VDD + k/9 (VB - VDD).

Note that vq_core is simulated extracted, and the extracted netlist is flat. A bench must
therefore probe only the pixel-level nets above, and not the core's inner nets (for example
`xcore.xnw.n7`).
