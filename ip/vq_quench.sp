* vq_quench: the active-quench path. MP2 (gate qg) pulls the anode to VDD once the detector
* fires; MP3 (gate aqb) in series on the VDD side opens the path (aqb high) during reset and in
* PQ mode. MP3's gate is static during a quench, so its width costs no qg load (R7).
* Ports: anode qg aqb vdd
.subckt vq_quench anode qg aqb vdd
* MP3: VDD-side switch, 3.3x MP2, so that its series drop stays small while MP2 sources the
* quench current. Widened from 15 um (quench edge 158 ps, charge ratio 0.783 at ss_cold) to 30 um:
* 126 ps and 0.753 at ss_cold with MP2 at 9 um (aqar, docs/failures.md). Its ~40 fF gate is
* aqb's load, which vq_gates drives (R4 break-before-make).
XMP3 x aqb vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12
* MP2: anode-side quench device; ~1 mA into the ~150 fF anode moves it 0.8 V in ~120 ps
* (quench-chain budget at ss_cold: qg at VDD/2 to the anode at VDD - 0.1 V <= 130 ps, R7).
* 9 um (from 6 um) cut the quench edge by ~25 ps for ~3 fF more on qg; its gate with Miller
* charge is the largest part of the 30 fF qg budget (R7), so it is not widened further.
XMP2 anode qg x vdd sg13_lv_pmos w=9u l=0.13u ng=6
.ends vq_quench
