* vq_pq: passive-quench NMOS for the comparison mode. With pq_en high its gate follows the pin
* vpq through a transmission gate (the bench sets vpq for >= 100 kOhm); with pq_en low the gate
* is pulled to VSS and MN4 is off.
* Ports: anode vpq pq_en vdd vss
.subckt vq_pq anode vpq pq_en vdd vss
* pq_en inverter for the transmission gate and the pull-down (minimum size: static control)
XMPI pqb pq_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNI pqb pq_en vss vss sg13_lv_nmos w=0.15u l=0.13u
* transmission gate vpq -> g4 (minimum size: it only charges MN4's gate)
XMNT g4 pq_en vpq vss sg13_lv_nmos w=0.15u l=0.13u
XMPT g4 pqb vpq vdd sg13_lv_pmos w=0.15u l=0.13u
* pull-down of g4 while pq_en is low
XMNP g4 pqb vss vss sg13_lv_nmos w=0.15u l=0.13u
* MN4: the passive-quench resistor; long so that its on-resistance is >= 100 kOhm over a wide
* vpq range and its drain adds little to the anode (Cp budget <= 40 fF)
XMN4 anode g4 vss vss sg13_lv_nmos w=0.15u l=1u
.ends vq_pq
