*------------------------------------------------------------------------------
* modes.sp             Static mode pins through 1 kOhm
*------------------------------------------------------------------------------
* aq ar pq: 1 1 0 for AQ+AR, 0 0 1 for PQ; changed by alterparam and reset
.param aq=1 ar=1 pq=0
Vaq aq_s 0 {aq*vdd}
Raq aq_s aq_en 1k
Var ar_s 0 {ar*vdd}
Rar ar_s ar_en 1k
Vpqe pq_s 0 {pq*vdd}
Rpqe pq_s pq_en 1k
