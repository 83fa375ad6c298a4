Vilqar aqar bench
*------------------------------------------------------------------------------
* aqar.sp              Active against passive quench, one avalanche
*------------------------------------------------------------------------------

*---- include -----------------------------------------------------------------
.include lib/frame.sp
.include lib/rails.sp
.include lib/modes.sp
.include lib/replica.sp

*---- stimulus ----------------------------------------------------------------
* The photon comes at 40 ns, once the bias string and the well have settled after power-up
* (at 35 ns the top tap was still about 6 mV short at tt), so the event runs at the trimmed
* well bias.
.param tph=40n
VT trig 0 PULSE(0 1 {tph} 10p 10p 20p 1)

*---- control -----------------------------------------------------------------
.csparam tphc={tph}
.csparam vddc={vdd}
.csparam vbc={vb}
.control
set num_threads=1
source benches/lib/trim.cmd

* AQ+AR at the trimmed code, vctl = VDD
tran 1p 55n 0 5p
source benches/lib/armed.cmd

* event times from the avalanche onset
let t0 = tphc - 100p
let onset = -1
let qg_fall = -1
let anode_rise = -1
let quench_end = -1
meas tran onset when v(xspad.s)=0.5 rise=1 from=$&t0
meas tran qg_fall when v(xpix.qg)=0.5*vddc fall=1 from=$&t0
meas tran anode_rise when v(anode)=0.9*vddc rise=1 from=$&t0
meas tran quench_end when v(anode)=vddc-0.1 rise=1 from=$&t0
if onset < 0 | qg_fall < 0 | anode_rise < 0 | quench_end < 0
  echo "Error: aqar: an AQ+AR event time could not be measured"
  quit 1
end

* junction charge, onset - 50 ps to onset + 3 ns
let tend = onset + 3n
let tbase = onset - 50p
let charge_after = -1
let charge_before = -1
meas tran charge_after find v(xspad.q) at=$&tend
meas tran charge_before find v(xspad.q) at=$&tbase
let r = (qg_fall - onset) * 1e12
set det_delay_ps = "$&r"
let r = (anode_rise - onset) * 1e12
set t_anode90_ps = "$&r"
let r = (quench_end - qg_fall) * 1e12
set t_quench_ps = "$&r"
let r = charge_after - charge_before
set charge_active_fc = "$&r"

* gate to well, trimmed code
source benches/lib/vgw.cmd
set vgw_trim = "$&vgw"

* waveforms for doc/plots.py and design/detect.py
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata aqar_aq.txt v(anode) v(xpix.qg) v(xspad.q)

* gate to well, code 7, same event
alterparam c0=1
alterparam c1=1
alterparam c2=1
reset
tran 1p 55n 0 5p
source benches/lib/armed.cmd
source benches/lib/vgw.cmd
set vgw_code7 = "$&vgw"

* PQ mode, same SPAD and parasitics, trimmed code
alterparam c0=$&trim_b0
alterparam c1=$&trim_b1
alterparam c2=$&trim_b2
alterparam aq=0
alterparam ar=0
alterparam pq=1
* The PQ photon comes at 500 ns, once x has charged to VDD through MPX, so the quench path
* takes no net charge from the anode (at 60 ns x was at about 0.25 V and the reference read 6 %
* high at tt). Steps of at most 20 ps moved the reference by under 0.1 fC.
alterparam tph=500n
reset
tran 1p 515n 0 20p
let t0 = 500n - 100p
let passive_qg = -1
let passive_anode = -1
meas tran passive_qg find v(xpix.qg) at=$&t0
meas tran passive_anode find v(anode) at=$&t0
if passive_qg < 0.9*vddc | passive_anode > 0.01 | passive_anode < -0.5
  echo "Error: aqar: the pixel is not armed in PQ mode 100 ps before the photon"
  quit 1
end
let onset = -1
meas tran onset when v(xspad.s)=0.5 rise=1 from=$&t0
if onset < 0
  echo "Error: aqar: no avalanche in PQ mode"
  quit 1
end
let tend = onset + 3n
let tbase = onset - 50p
let charge_after = -1
let charge_before = -1
meas tran charge_after find v(xspad.q) at=$&tend
meas tran charge_before find v(xspad.q) at=$&tbase
let q_pq = charge_after - charge_before
wrdata aqar_pq.txt v(anode) v(xpix.qg) v(xspad.q)
if q_pq <= 0
  echo "Error: aqar: no passive-quench charge"
  quit 1
end

* figures
let r = $charge_active_fc / q_pq
set charge_ratio = "$&r"
set charge_passive_fc = "$&q_pq"
let r = $vgw_trim
if $vgw_code7 > r
  let r = $vgw_code7
end
set vgw_max_v = "$&r"
echo "det_delay_ps = $det_delay_ps"
echo "t_anode90_ps = $t_anode90_ps"
echo "t_quench_ps = $t_quench_ps"
echo "charge_active_fc = $charge_active_fc"
echo "charge_passive_fc = $charge_passive_fc"
echo "charge_ratio = $charge_ratio"
echo "vgw_trim_v = $vgw_trim"
echo "vgw_code7_v = $vgw_code7"
echo "vgw_max_v = $vgw_max_v"
.endc
.end
