*------------------------------------------------------------------------------
* vilqar_pixel.sp      Vilqar front end for one SPAD pixel
*------------------------------------------------------------------------------
.include vq_core.sp
.include vq_pq.sp
.include vq_buf.sp
.include vq_mono.sp
.include vq_gates.sp

.subckt vilqar_pixel anode dout vctl vpq t0 t1 t2 aq_en ar_en pq_en vdd vb vss

*---- blocks ------------------------------------------------------------------
xcore   anode qg armed keep aqb rsn rstb aq_en t0 t1 t2 nw vb vdd vss vq_core
xpq     anode vpq pq_en vdd vss vq_pq
xbuf    qg aq_en det armed keep dout vdd vss vq_buf
xmono   det ar_en vctl rst latch vdd vss vq_mono
xgates  rst aq_en ar_en aqb rsn rstb vdd vss vq_gates
.ends vilqar_pixel
