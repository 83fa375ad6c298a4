* vq_reset: active-reset NMOS and armed keeper.
* Ports: anode rsn armed vss
.subckt vq_reset anode rsn armed vss
* MN2: Ron <= 0.3 kOhm at fs_hot against a full avalanche (R2)
XMN2 anode rsn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* MNK: keeper, gate armed (off qg, R11); >= 10x 1 nA leakage, <= 5 uA saturated (R1)
XMNK anode armed vss vss sg13_lv_nmos w=0.15u l=6u
.ends vq_reset
