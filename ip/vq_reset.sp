* vq_reset: active-reset NMOS and armed keeper.
* Ports: anode rsn keep vss
.subckt vq_reset anode rsn keep vss
* MN2: Ron <= 0.3 kOhm at fs_hot against a full avalanche (R2)
XMN2 anode rsn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* MNK: keeper, gate keep (off qg, R11; off in a PQ event, R14); >= 10x 1 nA, <= 5 uA (R1)
XMNK anode keep vss vss sg13_lv_nmos w=0.15u l=6u
.ends vq_reset
