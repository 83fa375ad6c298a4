*------------------------------------------------------------------------------
* vq_pq.sp             Passive-quench NMOS for comparison runs
*------------------------------------------------------------------------------
.subckt vq_pq anode vpq pq_en vdd vss

*---- pq_en inverter ----------------------------------------------------------
* static control
XMPI  pqb    pq_en  vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u
XMNI  pqb    pq_en  vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u

*---- gate switch: vpq to g4 --------------------------------------------------
* charges one gate
XMNT  g4     pq_en  vpq  vss  sg13_lv_nmos  w=0.15u  l=0.13u
XMPT  g4     pqb    vpq  vdd  sg13_lv_pmos  w=0.15u  l=0.13u
* g4 pull-down: MN4 off with pq_en low
XMNP  g4     pqb    vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u

*---- passive quench ----------------------------------------------------------
* long: at least 100 kOhm over vpq; small drain on the anode
XMN4  anode  g4     vss  vss  sg13_lv_nmos  w=0.15u  l=1u
.ends vq_pq
