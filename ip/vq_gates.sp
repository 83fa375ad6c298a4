* vq_gates: the sole driver of aqb, rsn and rstb (R4).
*   g    = rst & ar_en
*   rsn  = g & aqb          -> g, once aqb is high
*   rstb = !(g & aqb)       -> !g, as rsn's complement
*   aqb  = !(aq_en & !g & !rsn) -> !(aq_en & !g), held high while rsn is high
* Break-before-make by feedback from the driven nets themselves: rsn can rise only after aqb
* has crossed the rstb gate's threshold, and aqb can fall only after rsn has fallen (R4).
* Loads: aqb drives MP3 (30 um, L 0.13, about 60 fF with overlap); rsn drives MN2 (4 um,
* about 8 fF); rstb drives MPU and the rsn inverter.
* Ports: rst aq_en ar_en aqb rsn rstb vdd vss
.subckt vq_gates rst aq_en ar_en aqb rsn rstb vdd vss
* gn = !(rst & ar_en); g = !gn. Small: rst and ar_en see about 1 fF each.
XMPA1 gn rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPA2 gn ar_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNA1 gn rst na vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMNA2 na ar_en vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMPB g gn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNB g gn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* n = !(g | rsn): low while either the reset request or the reset NMOS gate is up, so aqb
* stays high until rsn has fallen (rsn falls before aqb falls, R4).
XMPC1 nc g vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMPC2 n rsn nc vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMNC1 n g vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMNC2 n rsn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
* aqb = !(aq_en & n). Drives MP3's gate: PMOS 3 um each, sized for a rise of about 60 ps at
* ss_cold into the 30 fF of a 15 um MP3; with MP3 at 30 um (ip/vq_quench.sp) the edges are
* about twice as long, which the dead, func and stream runs include (reset starts with the quench path opened, R4; the rise is part of the
* shortest dead time at ss_cold, budget 4 ns); series NMOS 3 um each so
* that the quench path closes within about 80 ps after rsn falls, before a photon latched in
* reset lifts the anode to VM.
XMPD1 aqb aq_en vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMPD2 aqb n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMND1 aqb n nd vss sg13_lv_nmos w=3u l=0.13u ng=2
XMND2 nd aq_en vss vss sg13_lv_nmos w=3u l=0.13u ng=2
* rstb = !(g & aqb): falls only once aqb is high (aqb rises before rsn rises, R4). Drives MPU
* and the rsn inverter (about 5 fF).
XMPE1 rstb g vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPE2 rstb aqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNE1 rstb aqb ne vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMNE2 ne g vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
* rsn = !rstb. Drives MN2's gate (about 8 fF plus wire): rise and fall about 40 ps, so the
* anode is pulled down early in reset and the reset NMOS lets go promptly at its end (R3).
XMPF rsn rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNF rsn rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends vq_gates
