* vq_det: detection inverter with a low switching point VM. Wide NMOS MN1 against a long,
* narrow PMOS MP1 in its own n-well nw (trimmed above VDD by vq_nwbias); MPU restores qg in reset.
* Ports: anode qg rstb nw vdd vss
.subckt vq_det anode qg rstb nw vdd vss
* MN1: L 0.4 um: more uA per anode fF than 0.5, less droop than 0.3 (design/tables/detect_*)
XMN1 qg anode vss vss sg13_lv_nmos w=16u l=0.4u ng=4
* MP1: minimum W; L sets VM (279 mV at sf_cold, code 7); body nw for the trim (R6)
XMP1 qg anode vdd nw sg13_lv_pmos w=0.15u l=2u ng=1
* MPU: reset pull-up, < 1 fF on qg
XMPU qg rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends vq_det
