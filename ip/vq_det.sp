* vq_det: detection inverter with a low switching point VM. Wide NMOS MN1 against a long,
* narrow PMOS MP1 in its own n-well nw (trimmed above VDD by vq_nwbias); MPU restores qg in reset.
* Ports: anode qg rstb nw vdd vss
.subckt vq_det anode qg rstb nw vdd vss
* MN1: L 0.5 um, the halo raises Vt at 0.13 um; W from design/tables/detect_*.txt
XMN1 qg anode vss vss sg13_lv_nmos w=12u l=0.5u ng=4
* MP1: minimum W; L sets VM at sf_cold; body nw for the trim (R6)
XMP1 qg anode vdd nw sg13_lv_pmos w=0.15u l=2u ng=1
* MPU: reset pull-up, < 1 fF on qg
XMPU qg rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends vq_det
