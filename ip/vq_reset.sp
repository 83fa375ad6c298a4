* vq_reset: the active-reset NMOS and the armed keeper.
* Ports: anode rsn qg vss
.subckt vq_reset anode rsn qg vss
* MN2: reset switch. It must hold the anode below the lowest VM (~80 mV at fs_hot) while
* sinking a full avalanche of ~0.5 mA: Ron <= 0.3 kOhm at fs_hot (R2). 4 um gives 183 Ohm at
* tt and 235 Ohm at fs_hot (anode at 0.1 V, gate at VDD).
XMN2 anode rsn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* MNK: keeper, gate qg, so it is on only while armed (qg high). Long and narrow: with the
* anode 5 mV up it sinks 30 to 50 nA over the corners (>= 10x the worst 1 nA junction leakage,
* R1); saturated with the anode at VDD it draws 2.7 uA (fs_hot) to 5.0 uA (sf_cold), the
* <= 5 uA it fights the avalanche with before qg falls (R1). L = 6 um puts ~8 fF on qg.
XMNK anode qg vss vss sg13_lv_nmos w=0.15u l=6u
.ends vq_reset
