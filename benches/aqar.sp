Vilqar aqar: one avalanche quenched actively, the same photon quenched passively, and the gate-to-well check
* Prints (rows detection_delay, anode_rise, charge_ratio, charge_ratio_stretch, gate_to_well):
*   det_delay_ps   avalanche onset (bench SPAD latch state at 0.5) to qg falling through VDD/2
*   t_anode90_ps   avalanche onset to the anode rising through 0.9 VDD
*   t_quench_ps    qg at VDD/2 to the anode at VDD - 0.1 V (the quench edge of R7's joint budget)
*   q_aq_fc        junction charge of the event in AQ+AR mode, onset - 50 ps to onset + 3 ns
*   q_pq_fc        the same photon in PQ mode (aq_en = ar_en = 0, pq_en = 1, vpq = 0.6 V), at 500 ns
*   charge_ratio   q_aq_fc / q_pq_fc
*   vgw_max_v      largest gate-to-well voltage of any device over the AQ+AR cycle (photon,
*                  hold-off, reset, re-arm) at the trimmed code and again at code 7
* Writes aqar_aq.txt and aqar_pq.txt (wrdata: anode, qg, junction charge) in the run folder,
* which doc/plots.py reads for the datasheet's figure.
* The trim code is searched first on the replica core (benches/lib/trim.cmd, rule: VM nearest
* 200 mV). Mode AQ+AR, vctl = VDD (shortest dead time). The AQ+AR photon comes at 40 ns, once the
* bias string and the well have settled after power-up (at 35 ns the top tap was still ~6 mV
* short at tt), so that the event runs at the trimmed well bias and the gate-to-well figure is
* the settled one.
.include lib/frame.sp
.include lib/rails.sp
.include lib/modes.sp
.include lib/replica.sp
.param tph=40n
VT trig 0 PULSE(0 1 {tph} 10p 10p 20p 1)
.csparam tphc={tph}
.csparam vddc={vdd}
.csparam vbc={vb}
.control
set num_threads=1
source benches/lib/trim.cmd
* ---- AQ+AR mode at the trimmed code ----
tran 1p 55n 0 5p
source benches/lib/armed.cmd
let t0 = tphc - 100p
let ton = -1
let tqg = -1
let ta90 = -1
let tq = -1
meas tran ton when v(xspad.s)=0.5 rise=1 from=$&t0
meas tran tqg when v(xpix.qg)=0.5*vddc fall=1 from=$&t0
meas tran ta90 when v(anode)=0.9*vddc rise=1 from=$&t0
meas tran tq when v(anode)=vddc-0.1 rise=1 from=$&t0
if ton < 0 | tqg < 0 | ta90 < 0 | tq < 0
  echo "Error: aqar: an AQ+AR event time could not be measured"
  quit 1
end
let tend = ton + 3n
let tbase = ton - 50p
let q1 = -1
let q0 = -1
meas tran q1 find v(xspad.q) at=$&tend
meas tran q0 find v(xspad.q) at=$&tbase
let r = (tqg - ton) * 1e12
set det_delay_ps = "$&r"
let r = (ta90 - ton) * 1e12
set t_anode90_ps = "$&r"
let r = (tq - tqg) * 1e12
set t_quench_ps = "$&r"
let r = q1 - q0
set q_aq_fc = "$&r"
source benches/lib/vgw.cmd
set vgw_trim = "$&vgw"
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata aqar_aq.txt v(anode) v(xpix.qg) v(xspad.q)
* ---- code 7, same event, for the gate-to-well check ----
alterparam c0=1
alterparam c1=1
alterparam c2=1
reset
tran 1p 55n 0 5p
source benches/lib/armed.cmd
source benches/lib/vgw.cmd
set vgw_code7 = "$&vgw"
* ---- PQ mode on the same SPAD and parasitics, trimmed code ----
alterparam c0=$&trim_b0
alterparam c1=$&trim_b1
alterparam c2=$&trim_b2
alterparam aq=0
alterparam ar=0
alterparam pq=1
* PQ photon at 500 ns: the quench node x has charged to VDD through MPX (~0.1 uA, R14),
* so the quench path takes no net charge from the anode (at 60 ns x was at ~0.25 V and the
* reference read 6% high at tt); steps of at most 20 ps (the reference moved by < 0.1 fC)
alterparam tph=500n
reset
tran 1p 515n 0 20p
let t0 = 500n - 100p
let pq_qg = -1
let pq_a = -1
meas tran pq_qg find v(xpix.qg) at=$&t0
meas tran pq_a find v(anode) at=$&t0
if pq_qg < 0.9*vddc | pq_a > 0.01 | pq_a < -0.5
  echo "Error: aqar: the pixel is not armed in PQ mode 100 ps before the photon"
  quit 1
end
let ton = -1
meas tran ton when v(xspad.s)=0.5 rise=1 from=$&t0
if ton < 0
  echo "Error: aqar: no avalanche in PQ mode"
  quit 1
end
let tend = ton + 3n
let tbase = ton - 50p
let q1 = -1
let q0 = -1
meas tran q1 find v(xspad.q) at=$&tend
meas tran q0 find v(xspad.q) at=$&tbase
let q_pq = q1 - q0
wrdata aqar_pq.txt v(anode) v(xpix.qg) v(xspad.q)
if q_pq <= 0
  echo "Error: aqar: no passive-quench charge"
  quit 1
end
let r = $q_aq_fc / q_pq
set charge_ratio = "$&r"
set q_pq_fc = "$&q_pq"
let r = $vgw_trim
if $vgw_code7 > r
  let r = $vgw_code7
end
set vgw_max_v = "$&r"
echo "det_delay_ps = $det_delay_ps"
echo "t_anode90_ps = $t_anode90_ps"
echo "t_quench_ps = $t_quench_ps"
echo "q_aq_fc = $q_aq_fc"
echo "q_pq_fc = $q_pq_fc"
echo "charge_ratio = $charge_ratio"
echo "vgw_trim_v = $vgw_trim"
echo "vgw_code7_v = $vgw_code7"
echo "vgw_max_v = $vgw_max_v"
.endc
.end
