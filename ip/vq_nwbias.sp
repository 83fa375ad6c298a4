*------------------------------------------------------------------------------
* vq_nwbias.sp         Trimmed n-well bias for MP1, 3-bit code
*------------------------------------------------------------------------------
.subckt vq_nwbias t0 t1 t2 nw vb vdd vss

*---- string: taps n0 (VDD) to n9 (VB) ----------------------------------------
* Nine units for eight codes: the ninth is a guard. With eight, code 7 at 1.32 V left MP1 at
* 1.519 V gate to well at sf_cold.
* 41 squares a unit, about 555 kOhm in all at tt; at most 1 uA at fs_hot
XR1    vdd  n1   vss       rhigh         w=0.5u   l=19u
XR2    n1   n2   vss       rhigh         w=0.5u   l=19u
XR3    n2   n3   vss       rhigh         w=0.5u   l=19u
XR4    n3   n4   vss       rhigh         w=0.5u   l=19u
XR5    n4   n5   vss       rhigh         w=0.5u   l=19u
XR6    n5   n6   vss       rhigh         w=0.5u   l=19u
XR7    n6   n7   vss       rhigh         w=0.5u   l=19u
XR8    n7   n8   vss       rhigh         w=0.5u   l=19u
XR9    n8   vb   vss       rhigh         w=0.5u   l=19u

*---- level shifters: sK = n7 when tK = 1, else 0 -----------------------------
* Every PMOS of this block has its well, and the shifters their supply, on the top selectable
* tap n7: it is at or above every tap and VDD whenever VB >= VDD, and a gate at VSS then sees
* at most 1.41 to 1.46 V.
* NMOS 1/0.13 beats PMOS 0.15/0.5 by over 10x at ss_cold: flips at every corner
XI0N   t0b  t0   vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u
XI0P   t0b  t0   vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u
XL0NA  s0b  t0   vss  vss  sg13_lv_nmos  w=1u     l=0.13u
XL0NB  s0   t0b  vss  vss  sg13_lv_nmos  w=1u     l=0.13u
XL0PA  s0b  s0   n7   n7   sg13_lv_pmos  w=0.15u  l=0.5u
XL0PB  s0   s0b  n7   n7   sg13_lv_pmos  w=0.15u  l=0.5u

XI1N   t1b  t1   vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u
XI1P   t1b  t1   vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u
XL1NA  s1b  t1   vss  vss  sg13_lv_nmos  w=1u     l=0.13u
XL1NB  s1   t1b  vss  vss  sg13_lv_nmos  w=1u     l=0.13u
XL1PA  s1b  s1   n7   n7   sg13_lv_pmos  w=0.15u  l=0.5u
XL1PB  s1   s1b  n7   n7   sg13_lv_pmos  w=0.15u  l=0.5u

XI2N   t2b  t2   vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u
XI2P   t2b  t2   vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u
XL2NA  s2b  t2   vss  vss  sg13_lv_nmos  w=1u     l=0.13u
XL2NB  s2   t2b  vss  vss  sg13_lv_nmos  w=1u     l=0.13u
XL2PA  s2b  s2   n7   n7   sg13_lv_pmos  w=0.15u  l=0.5u
XL2PB  s2   s2b  n7   n7   sg13_lv_pmos  w=0.15u  l=0.5u

*---- switch tree: code k = t2 t1 t0 selects tap nk ---------------------------
* on with the gate at 0, off at n7; minimum size, only well leakage flows
* level 1 (t0): the lower tap of each pair at t0 = 0
XS1A   m0   s0   vdd  n7   sg13_lv_pmos  w=0.3u   l=0.13u
XS1B   m0   s0b  n1   n7   sg13_lv_pmos  w=0.3u   l=0.13u
XS1C   m1   s0   n2   n7   sg13_lv_pmos  w=0.3u   l=0.13u
XS1D   m1   s0b  n3   n7   sg13_lv_pmos  w=0.3u   l=0.13u
XS1E   m2   s0   n4   n7   sg13_lv_pmos  w=0.3u   l=0.13u
XS1F   m2   s0b  n5   n7   sg13_lv_pmos  w=0.3u   l=0.13u
XS1G   m3   s0   n6   n7   sg13_lv_pmos  w=0.3u   l=0.13u
XS1H   m3   s0b  n7   n7   sg13_lv_pmos  w=0.3u   l=0.13u
* level 2 (t1)
XS2A   p0   s1   m0   n7   sg13_lv_pmos  w=0.3u   l=0.13u
XS2B   p0   s1b  m1   n7   sg13_lv_pmos  w=0.3u   l=0.13u
XS2C   p1   s1   m2   n7   sg13_lv_pmos  w=0.3u   l=0.13u
XS2D   p1   s1b  m3   n7   sg13_lv_pmos  w=0.3u   l=0.13u
* level 3 (t2)
XS3A   nw   s2   p0   n7   sg13_lv_pmos  w=0.3u   l=0.13u
XS3B   nw   s2b  p1   n7   sg13_lv_pmos  w=0.3u   l=0.13u

*---- nw decoupling -----------------------------------------------------------
* holds nw against qg's swing through MP1's drain; about 5 ns settling (7 x 7 um was too slow)
XCNW   nw   vss            cap_cmim      w=5u     l=5u
.ends vq_nwbias
