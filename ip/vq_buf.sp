* vq_buf: detector buffer. qg -> det (light, on qg) -> armed (qg's polarity: MP4, MNK) -> dout.
* Ports: qg det armed dout vdd vss
.subckt vq_buf qg det armed dout vdd vss
* stage 1: ~4 fF on qg (R11); PMOS-heavy, so det rises early as qg falls
XMN1 det qg vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP1 det qg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* stage 2: armed; NMOS 4 um pulls MP4 on fast and holds armed as the anode falls (>= 2 um, R15)
XMN2 armed det vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMP2 armed det vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
* stage 3: dout, 20 fF at ~40 ps edges at ss_cold (R10)
XMN3 dout armed vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP3 dout armed vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
.ends vq_buf
