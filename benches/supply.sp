Vilqar supply bench
*------------------------------------------------------------------------------
* supply.sp            Mean supply current at 10 Mcps, both dead-time ends
*------------------------------------------------------------------------------

*---- include -----------------------------------------------------------------
.include lib/frame.sp
.include lib/rails.sp
.include lib/modes.sp
.include lib/replica.sp
* 200 photons at 10 Mcps from 300 ns (model/photons.py, seed 1002)
.include ../tests/cases/stimuli/supply.inc

*---- stimulus ----------------------------------------------------------------
.param vpqv=0
Vtrig_lo trig_lo 0 0
* start armed, besides the power-up ramp
.ic v(anode)=0 v(xpix.latch)=0

*---- control -----------------------------------------------------------------
.csparam vddc={vdd}
.csparam t0c={trig_start}
.csparam t1c={trig_end}
.control
set num_threads=1
source benches/lib/trim.cmd
* The replica core has rails of its own and is left out after the trim search, so VDD and VB
* feed the pixel alone.
save i(VDD) i(VB) v(dout) v(xpix.qg)
let half = vddc / 2
let setting = 0
let sup_idd = vector(2)

* shortest dead time (vctl = VDD), then longest (vctl = 0 V)
while setting < 2
  if setting = 0
    alterparam vctlv = $&vddc
  else
    alterparam vctlv = 0
  end
  reset
  * a whole ns, since $& hands a value on with 6 digits only
  let tstop = ceil((t1c + 10n) * 1e9) * 1e-9
  * Steps of at most 150 ps: 100 ps gave the same idd_ua (6.8501 against 6.8504 uA at tt) in
  * half again the time; 250 ps and 1 ns stopped with 'timestep too small' on the anode at tt.
  tran 150p $&tstop 0 150p
  let tend = time[length(time) - 1]
  if tend < tstop - 1p
    echo "Error: supply: the transient stopped at $&tend s, before $&tstop s (setting $&setting)"
    quit 1
  end
  let qg_start = -1
  meas tran qg_start find v(xpix.qg) at=$&t0c
  if qg_start < 0.9 * vddc
    echo "Error: supply: the pixel is not armed at the stream's start (qg = $&qg_start V, setting $&setting)"
    quit 1
  end

  * mean rail currents over the stream; a delivering rail reads negative
  let ivdd_mean = 1
  let ivb_mean = 1
  meas tran ivdd_mean avg i(VDD) from=$&t0c to=$&t1c
  meas tran ivb_mean avg i(VB) from=$&t0c to=$&t1c
  if ivdd_mean > 0.5 | ivb_mean > 0.5
    echo "Error: supply: a rail's mean current could not be measured (setting $&setting)"
    quit 1
  end

  * dout pulses in the window
  let dv = v(dout)
  let npts = length(dv)
  let up = dv gt half
  let win = (time gt t0c) * (time lt t1c)
  let sup_pulses = floor(mean(((up[1,npts-1] - up[0,npts-2]) gt 0.5) * win[1,npts-1]) * (npts - 1) + 0.5)

  * VB counted twice: VDD's draw is lowered by the string's return from VB into VDD
  let sup_vdd_ua = -ivdd_mean * 1e6
  let sup_vb_ua = -ivb_mean * 1e6
  let sup_idd[setting] = sup_vdd_ua + 2 * sup_vb_ua
  if setting = 0
    let idd_vdd_ua_shortest = sup_vdd_ua
    let ivb_ua_shortest = sup_vb_ua
    let idd_ua_shortest = sup_idd[0]
    let pulses_shortest = sup_pulses
    print idd_vdd_ua_shortest ivb_ua_shortest idd_ua_shortest pulses_shortest
  else
    let idd_vdd_ua_longest = sup_vdd_ua
    let ivb_ua_longest = sup_vb_ua
    let idd_ua_longest = sup_idd[1]
    let pulses_longest = sup_pulses
    print idd_vdd_ua_longest ivb_ua_longest idd_ua_longest pulses_longest
  end
  destroy $curplot
  let setting = setting + 1
end

* held mode, ar_en = 0 from power-up, over the stream's first 1 us
* With ar_en low from power-up no reset clears the quench loop, so the pixel powers up
* quenched and counts no photon.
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
let ivdd_mean = 1
let ivb_mean = 1
meas tran ivdd_mean avg i(VDD) from=$&t0c to=$&thc
meas tran ivb_mean avg i(VB) from=$&t0c to=$&thc
if ivdd_mean > 0.5 | ivb_mean > 0.5
  echo "Error: supply: a rail's mean current could not be measured in held mode"
  quit 1
end
let dv = v(dout)
let npts = length(dv)
let up = dv gt half
let win = (time gt t0c) * (time lt thc)
let pulses_held = floor(mean(((up[1,npts-1] - up[0,npts-2]) gt 0.5) * win[1,npts-1]) * (npts - 1) + 0.5)
let idd_ua_held = -ivdd_mean * 1e6 - 2 * ivb_mean * 1e6
print idd_ua_held pulses_held

* the larger of the two settings
if sup_idd[0] > sup_idd[1]
  let idd_ua = sup_idd[0]
else
  let idd_ua = sup_idd[1]
end
print idd_ua
.endc
.end
