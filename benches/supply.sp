Vilqar supply: mean supply current at 10 Mcps incident, at the shortest and the longest dead time
* Prints (row supply_current, R8):
*   idd_ua          the worst (largest) of the two settings below of
*                   mean I(VDD) + 2 x mean I(VB): VDD's draw is lowered by the bias string's
*                   return from VB into VDD, so VB is counted twice to take that credit back (R8)
*   idd_ua_dmin     that figure at vctl = VDD (shortest dead time)
*   idd_ua_dmax     that figure at vctl = 0 V (longest dead time; ip/vq_mono.sp's low end)
*   idd_vdd_ua_dmin, ivb_ua_dmin, idd_vdd_ua_dmax, ivb_ua_dmax
*                   the mean current out of each rail alone, at each setting
*   pulses_dmin, pulses_dmax   dout pulses in the window at each setting (the events paid for)
*   idd_ua_held, pulses_held   held mode (ar_en = 0 from power-up) over the stream's first 1 us (R4)
* Means are over the whole photon stream after the settle time: trig_start to trig_end of
* tests/cases/stimuli/supply.inc (model/photons.py, seed 1002: 200 photons at 10 Mcps from 300 ns).
* ngspice gives a source's current into its + node, so a rail that delivers current reads
* negative: the figures are -i(VDD) and -i(VB). The trim search's replica core has rails of its
* own and is left out after the search (benches/lib/replica.sp), so VDD and VB feed the pixel alone.
* Step: at most 150 ps between points (tran's fourth argument). 100 ps gave the same idd_ua
* (6.8501 against 6.8504 uA at tt) in half again the time; 250 ps and 1 ns stopped with
* 'timestep too small' on the anode at tt.
* Mode AQ+AR (aq_en = ar_en = VDD, pq_en = 0, vpq = 0), trimmed code (benches/lib/trim.cmd).
.include lib/frame.sp
.include lib/rails.sp
.include lib/modes.sp
.include lib/replica.sp
.include ../tests/cases/stimuli/supply.inc
.param vpqv=0
Vtrig_lo trig_lo 0 0
* a defined start: armed (anode low, the monostable's latch clear), besides the power-up ramp
.ic v(anode)=0 v(xpix.xmono.q)=0
.csparam vddc={vdd}
.csparam t0c={trig_start}
.csparam t1c={trig_end}
.control
set num_threads=1
source benches/lib/trim.cmd
save i(VDD) i(VB) v(dout) v(xpix.qg)
let half = vddc / 2
let setting = 0
let sup_idd = vector(2)
while setting < 2
  if setting = 0
    alterparam vctlv = $&vddc
  else
    alterparam vctlv = 0
  end
  reset
  * a whole ns: $& hands a value on with 6 digits only
  let tstop = ceil((t1c + 10n) * 1e9) * 1e-9
  tran 150p $&tstop 0 150p
  let tend = time[length(time) - 1]
  if tend < tstop - 1p
    echo "Error: supply: the transient stopped at $&tend s, before $&tstop s (setting $&setting)"
    quit 1
  end
  let sup_qg = -1
  meas tran sup_qg find v(xpix.qg) at=$&t0c
  if sup_qg < 0.9 * vddc
    echo "Error: supply: the pixel is not armed at the stream's start (qg = $&sup_qg V, setting $&setting)"
    quit 1
  end
  let sup_ivdd = 1
  let sup_ivb = 1
  meas tran sup_ivdd avg i(VDD) from=$&t0c to=$&t1c
  meas tran sup_ivb avg i(VB) from=$&t0c to=$&t1c
  if sup_ivdd > 0.5 | sup_ivb > 0.5
    echo "Error: supply: a rail's mean current could not be measured (setting $&setting)"
    quit 1
  end
  let dv = v(dout)
  let npts = length(dv)
  let up = dv gt half
  let win = (time gt t0c) * (time lt t1c)
  let sup_pulses = floor(mean(((up[1,npts-1] - up[0,npts-2]) gt 0.5) * win[1,npts-1]) * (npts - 1) + 0.5)
  let sup_vdd_ua = -sup_ivdd * 1e6
  let sup_vb_ua = -sup_ivb * 1e6
  let sup_idd[setting] = sup_vdd_ua + 2 * sup_vb_ua
  if setting = 0
    let idd_vdd_ua_dmin = sup_vdd_ua
    let ivb_ua_dmin = sup_vb_ua
    let idd_ua_dmin = sup_idd[0]
    let pulses_dmin = sup_pulses
    print idd_vdd_ua_dmin ivb_ua_dmin idd_ua_dmin pulses_dmin
  else
    let idd_vdd_ua_dmax = sup_vdd_ua
    let ivb_ua_dmax = sup_vb_ua
    let idd_ua_dmax = sup_idd[1]
    let pulses_dmax = sup_pulses
    print idd_vdd_ua_dmax ivb_ua_dmax idd_ua_dmax pulses_dmax
  end
  destroy $curplot
  let setting = setting + 1
end
* ---- held mode (R4): ar_en = 0 at vctl = VDD over the stream's first 1 us, from power-up.
* Printed, not judged: idd_ua_held (same formula) and pulses_held. With ar_en low from
* power-up no reset clears the quench loop, so the pixel powers up quenched and counts no
* photon (pulses_held = 0 at tt; idd_ua_held is then the bias string's alone, no crowbar). The
* case of a pixel armed first and then held is func's held segment.
alterparam vctlv = $&vddc
alterparam ar = 0
reset
let tstop = ceil((t0c + 1u) * 1e9) * 1e-9
let thc = t0c + 1u
tran 150p $&tstop 0 150p
let tend = time[length(time) - 1]
if tend < tstop - 1p
  echo "Error: supply: the held-mode transient stopped at $&tend s, before $&tstop s"
  quit 1
end
let sup_ivdd = 1
let sup_ivb = 1
meas tran sup_ivdd avg i(VDD) from=$&t0c to=$&thc
meas tran sup_ivb avg i(VB) from=$&t0c to=$&thc
if sup_ivdd > 0.5 | sup_ivb > 0.5
  echo "Error: supply: a rail's mean current could not be measured in held mode"
  quit 1
end
let dv = v(dout)
let npts = length(dv)
let up = dv gt half
let win = (time gt t0c) * (time lt thc)
let pulses_held = floor(mean(((up[1,npts-1] - up[0,npts-2]) gt 0.5) * win[1,npts-1]) * (npts - 1) + 0.5)
let idd_ua_held = -sup_ivdd * 1e6 - 2 * sup_ivb * 1e6
print idd_ua_held pulses_held
* the worst of the two settings (the larger current)
if sup_idd[0] > sup_idd[1]
  let idd_ua = sup_idd[0]
else
  let idd_ua = sup_idd[1]
end
print idd_ua
.endc
.end
