* vq_nwbias: the n-well bias of the detector's MP1, trimmed by a 3-bit code.
* Ports: t0 t1 t2 nw vb vdd vss
*
* Nine equal rhigh units in series from VDD (tap n0) to VB (n9); trim code k = t2 t1 t0
* (t0 = LSB) selects tap nk, so nw = VDD + k/9 (VB - VDD): code 0 = VDD (no reverse bias),
* code 7 = the highest selectable tap (n7). The ninth unit (n7 to VB) is a guard: with eight
* units code 7 sat at VDD + 7/8 (VB - VDD) = 1.4775 V at VDD = 1.32 V, and MP1's gate to well
* (nw minus an anode ~16 mV below ground after a reset, plus nw's ~25 mV bump during an event)
* reached 1.519 V at sf_cold (docs/failures.md). With nine, code 7 is 1.46 V at 1.32 V; the
* trim's step shrinks by 1/8, which costs ~1 mV of its 2 to 7 mV (R6).
* Selection: a binary tree of PMOS switches, three levels (t0 picks within each pair of taps,
* t1 within each pair of pairs, t2 between the halves): 14 switches, and only three
* 1.2 V -> 1.5 V level shifters (a one-hot decoder would need eight). Each shifter gives both
* polarities in the VB domain, which is what a PMOS 2:1 selector needs. nw draws only well
* leakage, so the three switches in series cost no accuracy.
* Every PMOS here has its n-well, and the shifters their supply, on the string's top tap n7
* (R9, gate-to-well row): n7 = VDD + 7/9 (VB - VDD) lies at or above every selectable tap and
* at or above VDD whenever VB >= VDD, so no p+ junction is forward biased at any tap, and a
* gate pulled to VSS sees at most n7 = 1.41 to 1.46 V, below the 1.5 V limit with margin.
* (With the wells on VB itself, every gate at VSS sat at exactly the 1.5 V limit, and any
* undershoot crossed it: docs/failures.md.) n7 supplies only well leakage and the shifters'
* switching charge. The only static current is the string's (cross-coupled shifters draw
* none once settled).
.subckt vq_nwbias t0 t1 t2 nw vb vdd vss

* ---- Resistor string: 9 x rhigh, w 0.5 um, l 19 um (41.3 squares each, 372 in all;
* ~555 kOhm at tt with the heads, >= 420 kOhm so that the string draws <= 1 uA: ~0.54 uA at
* tt, ~0.87 uA at fs_hot (1.08 V, 85 C); supply budget row, R8).
XR1 vdd n1 vss rhigh w=0.5u l=19u
XR2 n1  n2 vss rhigh w=0.5u l=19u
XR3 n2  n3 vss rhigh w=0.5u l=19u
XR4 n3  n4 vss rhigh w=0.5u l=19u
XR5 n4  n5 vss rhigh w=0.5u l=19u
XR6 n5  n6 vss rhigh w=0.5u l=19u
XR7 n6  n7 vss rhigh w=0.5u l=19u
XR8 n7  n8 vss rhigh w=0.5u l=19u
XR9 n8  vb vss rhigh w=0.5u l=19u

* ---- Level shifters, one per bit: sK = n7 when tK = 1 else 0; sKb is its complement.
* Input inverter on VDD gives tKb. Cross-coupled PMOS on n7 (wells on n7, R9), NMOS
* pull-downs 1 um / 0.13 um against PMOS 0.15 um / 0.5 um: the NMOS wins by > 10x at
* ss_cold with 1.08 V on its gate, so the shifter flips at every corner. No static current.
XI0N t0b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XI0P t0b t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XL0NA s0b t0  vss vss sg13_lv_nmos w=1u l=0.13u
XL0NB s0  t0b vss vss sg13_lv_nmos w=1u l=0.13u
XL0PA s0b s0 n7 n7 sg13_lv_pmos w=0.15u l=0.5u
XL0PB s0 s0b n7 n7 sg13_lv_pmos w=0.15u l=0.5u

XI1N t1b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XI1P t1b t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XL1NA s1b t1  vss vss sg13_lv_nmos w=1u l=0.13u
XL1NB s1  t1b vss vss sg13_lv_nmos w=1u l=0.13u
XL1PA s1b s1 n7 n7 sg13_lv_pmos w=0.15u l=0.5u
XL1PB s1 s1b n7 n7 sg13_lv_pmos w=0.15u l=0.5u

XI2N t2b t2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XI2P t2b t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XL2NA s2b t2  vss vss sg13_lv_nmos w=1u l=0.13u
XL2NB s2  t2b vss vss sg13_lv_nmos w=1u l=0.13u
XL2PA s2b s2 n7 n7 sg13_lv_pmos w=0.15u l=0.5u
XL2PB s2 s2b n7 n7 sg13_lv_pmos w=0.15u l=0.5u

* ---- Switch tree. A switch conducts with its gate at 0 (|VGS| >= 1.08 V at any tap) and is
* off with its gate at n7 (VGS >= 0 at any selectable tap). Minimum devices, 0.3 um / 0.13 um: they
* carry only well leakage; small junctions keep the leakage they add to the taps low.
* Level 1 (t0): the lower tap of each pair when t0 = 0 (gate s0), the upper when t0 = 1 (s0b).
XS1A m0 s0 vdd n7 sg13_lv_pmos w=0.3u l=0.13u
XS1B m0 s0b n1 n7 sg13_lv_pmos w=0.3u l=0.13u
XS1C m1 s0 n2 n7 sg13_lv_pmos w=0.3u l=0.13u
XS1D m1 s0b n3 n7 sg13_lv_pmos w=0.3u l=0.13u
XS1E m2 s0 n4 n7 sg13_lv_pmos w=0.3u l=0.13u
XS1F m2 s0b n5 n7 sg13_lv_pmos w=0.3u l=0.13u
XS1G m3 s0 n6 n7 sg13_lv_pmos w=0.3u l=0.13u
XS1H m3 s0b n7 n7 sg13_lv_pmos w=0.3u l=0.13u
* Level 2 (t1)
XS2A p0 s1 m0 n7 sg13_lv_pmos w=0.3u l=0.13u
XS2B p0 s1b m1 n7 sg13_lv_pmos w=0.3u l=0.13u
XS2C p1 s1 m2 n7 sg13_lv_pmos w=0.3u l=0.13u
XS2D p1 s1b m3 n7 sg13_lv_pmos w=0.3u l=0.13u
* Level 3 (t2)
XS3A nw s2 p0 n7 sg13_lv_pmos w=0.3u l=0.13u
XS3B nw s2b p1 n7 sg13_lv_pmos w=0.3u l=0.13u

* ---- Decoupling: kit MIM, 5 um x 5 um (~37 fF), nw to vss. nw sees up to ~130 kOhm of tap
* resistance; this holds it while qg's full swing couples through MP1's drain junction into
* the well during an event (gate-to-well row, R9), and sets a ~5 ns settling time. (7 x 7 um
* left nw and the top tap still ~50 mV short of their levels 30 ns after power-up, so the
* benches' events ran at a well bias that the trim search had not chosen.)
XCNW nw vss cap_cmim w=5u l=5u
.ends vq_nwbias
