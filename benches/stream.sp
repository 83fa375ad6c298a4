Vilqar stream: a 100 Mcps Poisson photon stream at the shortest dead time, against the non-paralysable rule
* Prints (row function_stream, R3, R10):
*   tau_ns         the dead time of this run: the least delay from a first photon to a second one
*                  that gives its own dout pulse, bisected to 10 ps (architecture, one definition)
*   count_err_pct  (from benches/post/stream.py) |dout rising edges - rule count| / rule count x 100
*                  over the whole stream after the settle time; the rule is applied to the same
*                  arrivals (tests/cases/stimuli/stream.txt) with tau_ns; also photons, counted_dout,
*                  counted_rule and dout's shortest high and low phases (dout's contract, R10)
* Writes in the run folder: stream_tau.txt (tau_ns) and stream_wave.txt (wrdata: time, v(dout),
* v(trig)) for the post script.
* Mode AQ+AR (aq_en = ar_en = VDD, pq_en = 0, vpq = 0), vctl = VDD (shortest dead time), trimmed
* code (benches/lib/trim.cmd). Stimulus: tests/cases/stimuli/stream.inc (model/photons.py, seed 1001),
* 520 photons at 100 Mcps from trig_start = 100 ns.
* The dead time is bisected first by its one definition (benches/lib/deadtime.cmd) with a pair of
* photons (VT, in series with the stream's source: the pair's runs end before the stream starts,
* and the stream's run sets the pair's amplitude to 0). It is measured from the first photon's
* avalanche onset, a few ps after the trigger's mid-rise that the arrival list holds.
* The stream's run steps at most 100 ps between points: 50 ps gave the same counts (424, 427)
* and dout's shortest high phase 2.4529 against 2.451 ns at tt, in 619 against 547 s.
* vq_ctrl counts dout in the stream's run (benches/lib/ctrl.sp, d_cosim): enabled before the
* stream, frozen 5 ns after its window; its count must equal dout's rising edges counted
* directly between its two load edges (benches/lib/ctrl_read.cmd; a mismatch fails the run).
.include lib/frame.sp
.include lib/rails.sp
.include lib/modes.sp
.include lib/replica.sp
.include lib/ctrl.sp
.include ../tests/cases/stimuli/stream.inc
.param vpqv=0
* ---- the dead-time pair (benches/lib/deadtime.cmd), amplitude dt_a, in series with the stream
.param dt_t1=20n dt_d2n=1 dt_d2p=0 dt_a=1
.param dt_d2={dt_d2n*1e-9 + dt_d2p*1e-12}
VT trig_lo 0 PWL(0 0 {dt_t1} 0 {dt_t1+10p} {dt_a} {dt_t1+20p} {dt_a} {dt_t1+30p} 0
+ {dt_t1+dt_d2} 0 {dt_t1+dt_d2+10p} {dt_a} {dt_t1+dt_d2+20p} {dt_a} {dt_t1+dt_d2+30p} 0)
.ic v(anode)=0 v(xpix.xmono.q)=0
.csparam dt_t1c={dt_t1}
.csparam dt_vdd={vdd}
.csparam t1c={trig_end}
.control
set num_threads=1
source benches/lib/trim.cmd
* ---- dead time at vctl = VDD (the stream's setting) ----
setplot const
let dt_guess = 4e-9
source benches/lib/deadtime.cmd
setplot const
let tau_ns = dt_ns
echo "tau_ns = $&tau_ns" > stream_tau.txt
* ---- the stream: pair off, whole run from power-up to 20 ns after the window ----
alterparam dt_a = 0
* whole ns ($& hands a value on with 6 digits only); vq_ctrl frozen from 5 ns after the window
let tfz = ceil((t1c + 5n) * 1e9) * 1e-9
let tstop = tfz + 15n
alterparam ctrl_tf = $&tfz
alterparam cosim = 1
reset
save v(dout) v(trig)
tran 10p $&tstop 0 100p
let tend = time[length(time) - 1]
if tend < tstop - 1p
  echo "Error: stream: the transient stopped at $&tend s, before $&tstop s"
  quit 1
end
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata stream_wave.txt v(dout) v(trig)
source benches/lib/ctrl_read.cmd
print tau_ns ctrl_count
.endc
.end
