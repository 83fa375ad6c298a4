* vq_buf: detector buffer. qg -> det (light, on qg) -> armed = !(det & aq_en) (qg's polarity,
* MP4; held high in PQ mode so MP4 stays off, R14); det -> keep = !det (the keeper MNK, off
* from each detection in either mode, R14) -> dout.
* Ports: qg aq_en det armed keep dout vdd vss
.subckt vq_buf qg aq_en det armed keep dout vdd vss
* stage 1: ~4 fF on qg (R11); PMOS-heavy, so det rises early as qg falls
XMN1 det qg vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP1 det qg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* stage 2: NAND; det NMOS on top, pulls MP4 on fast (>= 2 um, R15)
XMN2 armed det na vss sg13_lv_nmos w=4u l=0.13u ng=2
* aq_en NMOS: static gate, wide so the stack stays near one 4 um device
XMN2E na aq_en vss vss sg13_lv_nmos w=8u l=0.13u ng=4
* det PMOS: armed back up within the reset path (R13)
XMP2 armed det vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
* aq_en PMOS: static, holds armed high in PQ mode
XMP2E armed aq_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* keep: ~2 fF on det; drives MNK's gate and stage 3
XMN4 keep det vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMP4 keep det vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
* stage 3: dout, 20 fF at ~40 ps edges at ss_cold (R10)
XMN3 dout keep vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP3 dout keep vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
.ends vq_buf
