* vq_quench: the active-quench path. MP2 (gate qg) pulls the anode to VDD once the detector
* fires; MP3 (gate aqb) in series on the VDD side opens the path (aqb high) during reset and in
* PQ mode. MP3's gate is static during a quench, so its width costs no qg load (R7).
* Ports: anode qg aqb vdd
.subckt vq_quench anode qg aqb vdd
* MP3: VDD-side switch, 2.5x MP2 so that its series drop stays small during the quench edge
* (quench-chain budget at ss_cold: qg at VDD/2 to anode at VDD - 0.1 V <= 130 ps, R7)
XMP3 x aqb vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6
* MP2: anode-side quench device; about 0.9 mA into ~140 fF moves the anode 0.8 V in ~130 ps at
* ss_cold. Its gate with Miller charge is the largest part of the 30 fF qg budget (R7).
XMP2 anode qg x vdd sg13_lv_pmos w=6u l=0.13u ng=4
.ends vq_quench
