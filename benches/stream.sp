Vilqar stream: a 100 Mcps Poisson photon stream at the shortest dead time, against the non-paralysable rule
* Prints (row function_stream, R3, R10):
*   tau_ns         the dead time of this run: the least delay from a first photon to a second one
*                  that gives its own dout pulse, bisected to 10 ps (architecture, one definition)
*   count_err_pct  (from benches/post/stream.py) |dout rising edges - rule count| / rule count x 100
*                  over the whole stream after the settle time; the rule is applied to the same
*                  arrivals (benches/stim/stream.txt) with tau_ns; also photons, counted_dout,
*                  counted_rule and dout's shortest high and low phases (dout's contract, R10)
* Writes in the run folder: stream_tau.txt (tau_ns) and stream_wave.txt (wrdata: time, v(dout),
* v(trig)) for the post script.
* Mode AQ+AR (aq_en = ar_en = VDD, pq_en = 0, vpq = 0), vctl = VDD (shortest dead time), trimmed
* code (benches/lib/trim.cmd). Stimulus: benches/stim/stream.inc (model/photons.py, seed 1001),
* 520 photons at 100 Mcps from trig_start = 100 ns.
* The dead time is bisected here with a pair of photons (Vpair, in series with the stream's
* source: the pair's runs end before the stream starts, and the stream's run sets the pair to 0).
* Delays are between the triggers' mid-rise points, the times the arrival list holds, so tau and
* the rule share one time base. Every run steps at most 10 ps (ngspice's maximum step is the
* print step), the stream's as the pair's, so that tau is the stream's own; about 25 minutes at tt.
* TODO: use the shared bisection benches/lib/deadtime.cmd in place of this one once it exists.
.include lib/frame.sp
.include lib/rails.sp
* Wake-up photon at 5 ns: with every rail up, the operating point holds the quench latch balanced
* (qg near 0.6 V, anode near 0.28 V) and a transient can stay there for hundreds of ns (seen at
* tt with a 500 ps step). One trigger at 5 ns starts an avalanche from that state, so the pixel
* quenches, resets and arms the way it does in use, long before the settle time.
* (A power-up ramp of VB and VDD armed it too, but the run then stopped with 'timestep too
* small' at the next source breakpoint, tt.)
.include lib/modes.sp
.include lib/replica.sp
.include stim/stream.inc
.param vpqv=0
* wake-up photon at 5 ns (always); dead-time pair: first photon at tp1, second at tp1 + dly, amplitude pa (0 during the stream)
.param tp1=40n dly=20n pa=1
Vpair trig_lo 0 PWL(0 0 4.995n 0 5.005n 1 5.025n 1 5.035n 0 {tp1-5p} 0 {tp1+5p} {pa} {tp1+25p} {pa} {tp1+35p} 0
+ {tp1+dly-5p} 0 {tp1+dly+5p} {pa} {tp1+dly+25p} {pa} {tp1+dly+35p} 0)
.csparam vddc={vdd}
.csparam tp1c={tp1}
.csparam t0c={trig_start}
.csparam t1c={trig_end}
.control
set num_threads=1
source benches/lib/trim.cmd
save v(dout) v(trig) v(xpix.qg)
* ---- dead time: bisect the pair's delay between lo (one dout pulse) and hi (two) ----
* A run ends 8 ns after the second photon (dout rises within 1 ns of an armed photon); dout
* rising edges are counted on the samples from 1 ns before the first photon.
let half = vddc / 2
let lo = 100p
let hi = 20n
let stepno = 0
let nedge = -1
* the two ends first: lo must give one pulse, hi two
let probe = 0
while probe < 2
  if probe = 0
    let dlyv = lo
  else
    let dlyv = hi
  end
  alterparam dly = $&dlyv
  reset
  let tstop = tp1c + dlyv + 8n
  tran 10p $&tstop
  let tend = time[length(time) - 1]
  if tend < tstop - 1p
    echo "Error: stream: the transient stopped at $&tend s, before $&tstop s"
    quit 1
  end
  let qgarm = -1
  meas tran qgarm find v(xpix.qg) at=$&tp1c
  if qgarm < 0.9 * vddc
    echo "Error: stream: the pixel is not armed at the first photon (qg = $&qgarm V)"
    quit 1
  end
  let dv = v(dout)
  let npts = length(dv)
  let up = dv gt half
  let win = time gt (tp1c - 1n)
  let nedge = floor(mean(((up[1,npts-1] - up[0,npts-2]) gt 0.5) * win[1,npts-1]) * (npts - 1) + 0.5)
  if probe = 0
    if nedge <> 1
      echo "Error: stream: a second photon $&lo s after the first gives $&nedge dout pulses in all, not 1"
      quit 1
    end
  else
    if nedge <> 2
      echo "Error: stream: a second photon $&hi s after the first gives $&nedge dout pulses in all, not 2"
      quit 1
    end
  end
  destroy $curplot
  let probe = probe + 1
end
while hi - lo > 10p
  if stepno >= 20
    echo "Error: stream: the dead-time bisection did not close in 20 steps"
    quit 1
  end
  let dlyv = (lo + hi) / 2
  alterparam dly = $&dlyv
  reset
  let tstop = tp1c + dlyv + 8n
  tran 10p $&tstop
  let tend = time[length(time) - 1]
  if tend < tstop - 1p
    echo "Error: stream: the transient stopped at $&tend s, before $&tstop s"
    quit 1
  end
  let dv = v(dout)
  let npts = length(dv)
  let up = dv gt half
  let win = time gt (tp1c - 1n)
  let nedge = floor(mean(((up[1,npts-1] - up[0,npts-2]) gt 0.5) * win[1,npts-1]) * (npts - 1) + 0.5)
  if nedge = 2
    let hi = dlyv
  else
    if nedge = 1
      let lo = dlyv
    else
      echo "Error: stream: a second photon $&dlyv s after the first gives $&nedge dout pulses in all"
      quit 1
    end
  end
  destroy $curplot
  let stepno = stepno + 1
end
let tau_ns = hi * 1e9
echo "tau_ns = $&tau_ns" > stream_tau.txt
print tau_ns
* ---- the stream: pair off, whole run from power-up to 20 ns after the window ----
alterparam pa = 0
reset
let tstop = t1c + 20n
tran 10p $&tstop
let tend = time[length(time) - 1]
if tend < tstop - 1p
  echo "Error: stream: the transient stopped at $&tend s, before $&tstop s"
  quit 1
end
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata stream_wave.txt v(dout) v(trig)
.endc
.end
