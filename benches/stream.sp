Vilqar stream bench
*------------------------------------------------------------------------------
* stream.sp            100 Mcps Poisson stream at the shortest dead time
*------------------------------------------------------------------------------

*---- include -----------------------------------------------------------------
.include lib/frame.sp
.include lib/rails.sp
.include lib/modes.sp
.include lib/replica.sp
.include lib/ctrl.sp
* 520 photons at 100 Mcps from 100 ns (model/photons.py, seed 1001)
.include ../tests/cases/stimuli/stream.inc

*---- stimulus ----------------------------------------------------------------
.param vpqv=0
* Photon pair for deadtime.cmd, amplitude dt_a, in series with the stream's source: the pair's
* runs end before the stream starts, and the stream's run sets dt_a to 0.
.param dt_t1=20n dt_d2n=1 dt_d2p=0 dt_a=1
.param dt_d2={dt_d2n*1e-9 + dt_d2p*1e-12}
VT trig_lo 0 PWL(0 0 {dt_t1} 0 {dt_t1+10p} {dt_a} {dt_t1+20p} {dt_a} {dt_t1+30p} 0
+ {dt_t1+dt_d2} 0 {dt_t1+dt_d2+10p} {dt_a} {dt_t1+dt_d2+20p} {dt_a} {dt_t1+dt_d2+30p} 0)
* start armed
.ic v(anode)=0 v(xpix.latch)=0

*---- control -----------------------------------------------------------------
.csparam dt_t1c={dt_t1}
.csparam dt_vdd={vdd}
.csparam t1c={trig_end}
.control
set num_threads=1
source benches/lib/trim.cmd

* dead time at vctl = VDD, for the post script's rule
* It counts from the avalanche onset, a few ps after the trigger's mid-rise that the arrival
* list holds.
setplot const
let dt_guess = 4e-9
source benches/lib/deadtime.cmd
setplot const
let tau_ns = dt_ns
echo "tau_ns = $&tau_ns" > stream_tau.txt

* stream run, pair off, vq_ctrl counting
alterparam dt_a = 0
* whole ns, since $& hands a value on with 6 digits only; vq_ctrl frozen 5 ns after the window
let tfz = ceil((t1c + 5n) * 1e9) * 1e-9
let tstop = tfz + 15n
alterparam ctrl_tf = $&tfz
alterparam cosim = 1
reset
save v(dout) v(trig)
* Steps of at most 100 ps: 50 ps gave the same counts (424, 427) and dout's shortest high phase
* 2.4529 against 2.451 ns at tt, in 619 against 547 s.
tran 10p $&tstop 0 100p
let tend = time[length(time) - 1]
if tend < tstop - 1p
  echo "Error: stream: the transient stopped at $&tend s, before $&tstop s"
  quit 1
end

* waveforms for benches/post/stream.py
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata stream_wave.txt v(dout) v(trig)

* vq_ctrl's count against dout's edges
source benches/lib/ctrl_read.cmd
print tau_ns ctrl_count
.endc
.end
