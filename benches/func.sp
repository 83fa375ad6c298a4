Vilqar func bench
*------------------------------------------------------------------------------
* func.sp              Photon pattern through every mode, counted on dout
*------------------------------------------------------------------------------

*---- include -----------------------------------------------------------------
.include lib/frame.sp
.include lib/rails.sp
.include lib/replica.sp
.include lib/ctrl.sp

*---- stimulus ----------------------------------------------------------------
.param vpqv={vdd}
* photon pair for deadtime.cmd, amplitude dt_a, in series with the pattern
.param dt_t1=20n dt_d2n=1 dt_d2p=0 dt_a=1
.param dt_d2={dt_d2n*1e-9 + dt_d2p*1e-12}
VT x_pat 0 PWL(0 0 {dt_t1} 0 {dt_t1+10p} {dt_a} {dt_t1+20p} {dt_a} {dt_t1+30p} 0
+ {dt_t1+dt_d2} 0 {dt_t1+dt_d2+10p} {dt_a} {dt_t1+dt_d2+20p} {dt_a} {dt_t1+dt_d2+30p} 0)
* Pattern, amplitude pa (0 while the dead time is bisected), placed around tau at least 50 ps
* from the boundary. AQ+AR: six groups 3 tau + 10 ns apart, each a lead photon and a probe at
* 0.3 tau, tau - 50 ps, tau + 50 ps, tau + 300 ps, tau + 1 ns or 2 tau. Held (ar_en = 0 from
* th): a photon, one 15 ns later, ar_en set again, a photon and one 0.3 tau after it. PQ (from
* tp): two photons 50 ns apart. AQ+AR again (from tb): a photon, one 0.3 tau and one
* tau + 50 ps after it.
.param pa=0 tau=4n t0p=20n
.param gsp={3*tau + 10n}
.param o0={0.3*tau} o1={tau - 50p} o2={tau + 50p} o3={tau + 300p} o4={tau + 1n} o5={2*tau}
.param tg0={t0p} tg1={t0p + gsp} tg2={t0p + 2*gsp} tg3={t0p + 3*gsp} tg4={t0p + 4*gsp} tg5={t0p + 5*gsp}
.param th={t0p + 6*gsp} tp={th + 50n + gsp} tb={tp + 110n}
Vpat trig x_pat PWL(0 0 {tg0} 0 {tg0+10p} {pa} {tg0+20p} {pa} {tg0+30p} 0 {tg0+o0} 0
+ {tg0+o0+10p} {pa} {tg0+o0+20p} {pa} {tg0+o0+30p} 0 {tg1} 0 {tg1+10p} {pa} {tg1+20p} {pa}
+ {tg1+30p} 0 {tg1+o1} 0 {tg1+o1+10p} {pa} {tg1+o1+20p} {pa} {tg1+o1+30p} 0 {tg2} 0
+ {tg2+10p} {pa} {tg2+20p} {pa} {tg2+30p} 0 {tg2+o2} 0 {tg2+o2+10p} {pa} {tg2+o2+20p} {pa}
+ {tg2+o2+30p} 0 {tg3} 0 {tg3+10p} {pa} {tg3+20p} {pa} {tg3+30p} 0 {tg3+o3} 0 {tg3+o3+10p} {pa}
+ {tg3+o3+20p} {pa} {tg3+o3+30p} 0 {tg4} 0 {tg4+10p} {pa} {tg4+20p} {pa} {tg4+30p} 0 {tg4+o4} 0
+ {tg4+o4+10p} {pa} {tg4+o4+20p} {pa} {tg4+o4+30p} 0 {tg5} 0 {tg5+10p} {pa} {tg5+20p} {pa}
+ {tg5+30p} 0 {tg5+o5} 0 {tg5+o5+10p} {pa} {tg5+o5+20p} {pa} {tg5+o5+30p} 0 {th+5n} 0
+ {th+5n+10p} {pa} {th+5n+20p} {pa} {th+5n+30p} 0 {th+20n} 0 {th+20n+10p} {pa}
+ {th+20n+20p} {pa} {th+20n+30p} 0 {th+50n} 0 {th+50n+10p} {pa} {th+50n+20p} {pa}
+ {th+50n+30p} 0 {th+50n+0.3*tau} 0 {th+50n+0.3*tau+10p} {pa} {th+50n+0.3*tau+20p} {pa}
+ {th+50n+0.3*tau+30p} 0 {tp+10n} 0 {tp+10n+10p} {pa} {tp+10n+20p} {pa} {tp+10n+30p} 0
+ {tp+60n} 0 {tp+60n+10p} {pa} {tp+60n+20p} {pa} {tp+60n+30p} 0 {tb+15n} 0 {tb+15n+10p} {pa}
+ {tb+15n+20p} {pa} {tb+15n+30p} 0 {tb+15n+0.3*tau} 0 {tb+15n+0.3*tau+10p} {pa}
+ {tb+15n+0.3*tau+20p} {pa} {tb+15n+0.3*tau+30p} 0 {tb+15n+tau+50p} 0 {tb+15n+tau+50p+10p} {pa}
+ {tb+15n+tau+50p+20p} {pa} {tb+15n+tau+50p+30p} 0)
* mode pins through 1 kOhm, 100 ps edges: held from th to th + 35 ns, PQ from tp to tb
Var ar_s 0 PWL(0 {vdd} {th} {vdd} {th+100p} 0 {th+35n} 0 {th+35n+100p} {vdd} {tp} {vdd} {tp+100p} 0
+ {tb} 0 {tb+100p} {vdd})
Rar ar_s ar_en 1k
Vaq aq_s 0 PWL(0 {vdd} {tp} {vdd} {tp+100p} 0 {tb} 0 {tb+100p} {vdd})
Raq aq_s aq_en 1k
Vpqe pq_s 0 PWL(0 0 {tp} 0 {tp+100p} {vdd} {tb} {vdd} {tb+100p} 0)
Rpqe pq_s pq_en 1k
* start armed
.ic v(anode)=0 v(xpix.latch)=0

*---- control -----------------------------------------------------------------
.csparam dt_t1c={dt_t1}
.csparam dt_vdd={vdd}
.control
set num_threads=1
source benches/lib/trim.cmd

* dead time tau at vctl = VDD
setplot const
let dt_guess = 4e-9
source benches/lib/deadtime.cmd
setplot const
let func_tau = dt_ns * 1e-9

* pattern run, pair off, vq_ctrl counting
alterparam dt_a = 0
alterparam pa = 1
alterparam tau = $&func_tau
* the pattern ends at t0p + 8 (3 tau + 10 ns) + 175 ns; 5 ns more, then vq_ctrl's freeze
* (9 ns) and 3 ns
let func_tfz = ceil((20n + 8 * (3 * func_tau + 10n) + 180n) * 1e9) * 1e-9
let func_tend = func_tfz + 12n
alterparam ctrl_tf = $&func_tfz
alterparam cosim = 1
reset
tran 10p $&func_tend 0 100p
let func_last = time[length(time) - 1]
if func_last < func_tend - 1p
  echo "Error: func: the transient stopped at $&func_last s, before $&func_tend s"
  quit 1
end

* expected counts, in photon order: one for a photon that finds the pixel armed
compose func_exp values 1 0 1 0 1 1 1 1 1 1 1 1 1 0 1 0 1 1 1 0 1
let nph = length(func_exp)
let half = dt_vdd / 2

* photon arrivals from the trigger itself
let func_t = vector(nph)
let k = 0
while k < nph
  let kk = k + 1
  let arrival = -1
  meas tran arrival when v(trig)=0.5 rise=$&kk from=19n
  if arrival < 0
    echo "Error: func: photon $&kk of $&nph not found on the trigger"
    quit 1
  end
  let func_t[k] = arrival
  let k = k + 1
end

* dout rising edges (VDD/2), as the later sample's time
let dv = v(dout)
let np = length(dv)
let up = dv gt half
let tt = time[1,np-1]
let rs = (up[1,np-1] - up[0,np-2]) gt 0.5

* count in each photon's window, its arrival to the next one's
let count_errors = 0
let k = 0
while k < nph
  let ta = func_t[k]
  if k < nph - 1
    let tz = func_t[k+1]
  else
    let tz = func_last + 1
  end
  let n = floor(mean(rs * (tt ge ta) * (tt lt tz)) * (np - 1) + 0.5)
  if n <> func_exp[k]
    let count_errors = count_errors + 1
    let kk = k + 1
    let ex = func_exp[k]
    echo "func: photon $&kk at $&ta s: $&n dout pulses, expected $&ex"
  end
  let k = k + 1
end

* dout edges from the first photon on, shortest interval between them
let dout_edges = floor(mean(rs * (tt ge (func_t[0] - 1p))) * (np - 1) + 0.5)
let dout_rise = -1
let tprev = -1
let dmin = 1
let k = 1
while k <= dout_edges
  meas tran dout_rise when v(dout)=half rise=$&k from=19n
  if tprev > 0
    if dout_rise - tprev < dmin
      let dmin = dout_rise - tprev
    end
  end
  let tprev = dout_rise
  let k = k + 1
end

* vq_ctrl's count against dout's edges
source benches/lib/ctrl_read.cmd

* figures
let tau_ns = func_tau * 1e9
let photons = nph
let dout_min_interval_ns = dmin * 1e9
print tau_ns photons dout_edges ctrl_count dout_min_interval_ns count_errors
.endc
.end
