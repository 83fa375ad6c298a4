* Static mode pins for a bench that includes frame.sp: aq, ar, pq as 0/1 (AQ+AR mode: 1 1 0;
* PQ mode: 0 0 1), each through 1 kOhm. Change them with alterparam and reset.
.param aq=1 ar=1 pq=0
Vaq aq_s 0 {aq*vdd}
Raq aq_s aq_en 1k
Var ar_s 0 {ar*vdd}
Rar ar_s ar_en 1k
Vpqe pq_s 0 {pq*vdd}
Rpqe pq_s pq_en 1k
