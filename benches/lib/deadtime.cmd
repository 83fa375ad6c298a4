*ng_script deadtime.cmd: the pixel's dead time by its one definition (R3), an ngspice command file
*
* Definition: the dead time is the least delay, from a first photon's avalanche onset, at
* which a second photon gives its own dout pulse. It is found by bisection on the second
* photon's delay to <= 10 ps. dead, func and stream use this file, so they share the definition.
*
* Run it from a deck's .control section with:   source benches/lib/deadtime.cmd
* (the first line must start with *ng_script, so that ngspice runs this file as commands and
* does not load it as a new circuit; signoff puts the project root on the sourcepath).
*
* What the calling deck must contain:
*   - the whole pixel as xpix with the bench SPAD as xspad (benches/lib/frame.sp gives both);
*     probes used: v(xspad.s) (avalanche onset at 0.5), v(dout), v(xpix.rst);
*   - .param dt_t1 (the first photon's trigger time, s; the pixel must be armed by then),
*     .param dt_d2n=1 dt_d2p=0 and .param dt_d2={dt_d2n*1e-9 + dt_d2p*1e-12} (the second
*     photon's trigger delay after the first, s, set here as ns plus ps), and the trigger as
*     two 0/1 V pulses with 10 ps edges, 20 ps wide at half height:
*       VT trig 0 PWL(0 0 {dt_t1} 0 {dt_t1+10p} 1 {dt_t1+20p} 1 {dt_t1+30p} 0
*       + {dt_t1+dt_d2} 0 {dt_t1+dt_d2+10p} 1 {dt_t1+dt_d2+20p} 1 {dt_t1+dt_d2+30p} 0)
*     so that each photon arrives (trigger through 0.5 V) 5 ps after its PWL start;
*   - .csparam dt_t1c={dt_t1} and .csparam dt_vdd={vdd};
*   - in .control, before sourcing: let dt_guess = <an upper estimate of the dead time, s>
*     (it is doubled, at most 14 times, until the second photon counts), made in the 'const'
*     plot (setplot const first);
*   - no vectors or variables of its own whose names begin with dt_.
* Any other parameter (vctl, mode, trim code) is the deck's: set it and reset before sourcing.
*
* What it leaves (vectors in the 'const' plot):
*   dt_ns        the dead time, ns (onset of photon 1 to the least counted photon 2 arrival)
*   dt_rst_ns    the first event's rst high width, ns (reset width)
*   dt_hi1_ns    the first dout pulse's high width, ns
*   dt_lo_ns     dout low between the two pulses, ns
*   dt_hi2_ns    the second dout pulse's high width, ns
*   dt_runs      the number of transient runs it made
* The widths come from a run with the second photon 20 ps past the counted bound.
* On a failure (no onset, a dout pulse before the first photon, a second photon counted at
* 0.2 ns, none counted at 16384x the guess, a run stopped early, a width not measurable) it
* prints an "Error:" line and quits with code 1. It leaves the circuit with the second photon
* 20 ps past the counted bound (the widths run); a deck resets what it needs after it.
* ngspice substitutes a vector into a command ($&) with 6 significant digits, so the second
* photon's delay goes to the deck as whole nanoseconds (dt_d2n) plus picoseconds (dt_d2p), and
* stop times are whole nanoseconds: both then pass unrounded (to 1 fs) up to 1 ms.
setplot const
let dt_half = dt_vdd / 2
let dt_m = vector(8)
let dt_runs = 0
* Edges are counted from the first photon's trigger on (td), so a start-up reset's pulse is
* not counted; the first trial checks that the pixel is armed (dout and anode low) by then.
* Each trial runs to dt_tail after the second photon, with steps of at most dt_tcap (below),
* and copies its measures into dt_m:
* [0] onset, [1] first dout rise, [2] second dout rise, [3] first dout fall, [4] second dout
* fall, [5] rst rise, [6] rst fall, [7] the run's last time point (a run that stops early,
* e.g. on 'timestep too small', is an error, never a photon not counted); -1 (the sentinel)
* where a measure found nothing.
let dt_lo = 0.2e-9
let dt_hi = dt_guess
let dt_tail = 15e-9
* longest step: 100 ps. Hazard: 160 ps stopped with 'timestep too small' at sf_cold at the
* end of a 74 ns hold-off (vctl = 0), and 5 ns at the reset edge of an 80 us one (before the
* floor timer). It makes a dead run ~40 % longer (166 to 209 s in CI; doc/failures.md)
let dt_tcap = 100e-12
* -- first the lower bound: the second photon at 0.2 ns must not count
let dt_x = dt_lo
let dt_xn = floor(dt_x * 1e9)
let dt_xp = (dt_x - dt_xn * 1e-9) * 1e12
alterparam dt_d2n = $&dt_xn
alterparam dt_d2p = $&dt_xp
reset
let dt_stop = ceil((dt_t1c + dt_x + dt_tail) * 1e9) * 1e-9
let dt_tmax = 50e-12 + dt_stop / 2000
if dt_tmax > dt_tcap
  let dt_tmax = dt_tcap
end
tran 2p $&dt_stop 0 $&dt_tmax
let dt_m[7] = time[length(time)-1]
let dt_a = -1
let dt_b = -1
let dt_c = -1
meas tran dt_a when v(xspad.s)=0.5 rise=1
meas tran dt_b when v(dout)=$&dt_half rise=1 td=$&dt_t1c
meas tran dt_c when v(dout)=$&dt_half rise=2 td=$&dt_t1c
let dt_d = -1
let dt_e = -1
meas tran dt_d find v(dout) at=$&dt_t1c
meas tran dt_e find v(anode) at=$&dt_t1c
let dt_m[0] = dt_a
let dt_m[1] = dt_b
let dt_m[2] = dt_c
let dt_m[3] = dt_d
let dt_m[4] = dt_e
set dt_plot = $curplot
setplot const
destroy $dt_plot
if dt_m[7] < dt_stop * 0.99999
  echo "Error: deadtime: a transient run stopped early (ngspice gave up before its stop time)"
  quit 1
end
let dt_runs = dt_runs + 1
if dt_m[0] < 0
  echo "Error: deadtime: the first photon gave no avalanche onset"
  quit 1
end
if dt_m[3] < -0.5 | dt_m[3] > dt_half | dt_m[4] < -0.5 | dt_m[4] > dt_half
  echo "Error: deadtime: the pixel is not armed (dout low, anode low) when the first photon comes"
  quit 1
end
if dt_m[1] < dt_t1c
  echo "Error: deadtime: no dout pulse from the first photon"
  quit 1
end
if dt_m[2] > 0
  echo "Error: deadtime: a second photon 0.2 ns after the first gave its own dout pulse"
  quit 1
end
* -- then the upper bound: double dt_hi until the second photon counts (at most 14 times)
let dt_ok = 0
let dt_k = 0
while dt_k < 15
  let dt_x = dt_hi
  let dt_tmax = 50e-12 + (dt_t1c + dt_x + dt_tail) / 2000
  if dt_tmax > dt_tcap
    let dt_tmax = dt_tcap
  end
  source benches/lib/dt_trial.cmd
  if dt_m[2] > 0
    let dt_ok = 1
    let dt_k = 15
  else
    let dt_lo = dt_hi
    let dt_hi = 2 * dt_hi
    let dt_k = dt_k + 1
  end
end
if dt_ok < 1
  echo "Error: deadtime: no second dout pulse even with the second photon at 16384x the guess"
  quit 1
end
* -- narrow the bracket around the first reset: the bound lies just after rst rises (the SPAD
* can latch again once the reset has pulled the anode below VDD - 0.1 V, and the hold-off keeps
* it at VDD until then). From the counted run's rst rise x_r (after the first trigger), x_r -
* 0.5 ns must not count and x_r + 3 ns must; each is checked by a run of its own, and where one
* disagrees the bracket from the doubling stands. This saves ~20 runs of the whole hold-off.
let dt_tfix = 50e-12 + (dt_t1c + 2.2 * dt_hi + dt_tail + 10e-9) / 2000
if dt_tfix > dt_tcap
  let dt_tfix = dt_tcap
end
let dt_tmax = dt_tfix
let dt_xr = dt_m[5] - dt_t1c
if dt_m[5] > dt_t1c & dt_xr - 0.5e-9 > dt_lo & dt_xr + 3e-9 < dt_hi
  let dt_x = dt_xr + 3e-9
  source benches/lib/dt_trial.cmd
  if dt_m[2] > 0
    let dt_hi = dt_x
  end
  let dt_x = dt_xr - 0.5e-9
  source benches/lib/dt_trial.cmd
  if dt_m[2] < 0
    let dt_lo = dt_x
  end
end
* -- bisection to <= 10 ps (bounded: at most 40 runs). Whether a photon right at the bound
* latches the SPAD can hang on the step size, so all bisection runs and the final run take
* one step limit, set from the bracket.
let dt_k = 0
while dt_hi - dt_lo > 10e-12
  if dt_k > 39
    echo "Error: deadtime: the bisection did not close in 40 runs"
    quit 1
  end
  let dt_x = (dt_lo + dt_hi) / 2
  source benches/lib/dt_trial.cmd
  if dt_m[2] > 0
    let dt_hi = dt_x
  else
    let dt_lo = dt_x
  end
  let dt_k = dt_k + 1
end
* -- the widths: once more with the second photon 20 ps past the counted bound (clear of the
* bound itself), long enough for the second pulse to end
let dt_x = dt_hi + 20e-12
let dt_xn = floor(dt_x * 1e9)
let dt_xp = (dt_x - dt_xn * 1e-9) * 1e12
alterparam dt_d2n = $&dt_xn
alterparam dt_d2p = $&dt_xp
reset
let dt_stop = ceil((dt_t1c + 2.2 * dt_x + dt_tail + 10e-9) * 1e9) * 1e-9
let dt_tmax = dt_tfix
tran 2p $&dt_stop 0 $&dt_tmax
let dt_m[7] = time[length(time)-1]
let dt_a = -1
let dt_b = -1
let dt_c = -1
let dt_d = -1
let dt_e = -1
let dt_f = -1
let dt_g = -1
meas tran dt_a when v(xspad.s)=0.5 rise=1
meas tran dt_b when v(dout)=$&dt_half rise=1 td=$&dt_t1c
meas tran dt_c when v(dout)=$&dt_half rise=2 td=$&dt_t1c
meas tran dt_d when v(dout)=$&dt_half fall=1 td=$&dt_t1c
meas tran dt_e when v(dout)=$&dt_half fall=2 td=$&dt_t1c
meas tran dt_f when v(xpix.rst)=$&dt_half rise=1 td=$&dt_t1c
meas tran dt_g when v(xpix.rst)=$&dt_half fall=1 td=$&dt_t1c
let dt_m[0] = dt_a
let dt_m[1] = dt_b
let dt_m[2] = dt_c
let dt_m[3] = dt_d
let dt_m[4] = dt_e
let dt_m[5] = dt_f
let dt_m[6] = dt_g
set dt_plot = $curplot
setplot const
destroy $dt_plot
if dt_m[7] < dt_stop * 0.99999
  echo "Error: deadtime: a transient run stopped early (ngspice gave up before its stop time)"
  quit 1
end
let dt_runs = dt_runs + 1
if dt_m[0] < 0 | dt_m[1] < 0 | dt_m[2] < 0 | dt_m[3] < 0 | dt_m[4] < 0 | dt_m[5] < 0 | dt_m[6] < 0
  echo "Error: deadtime: an edge of the counted case could not be measured"
  quit 1
end
if dt_m[3] < dt_m[1] | dt_m[2] < dt_m[3] | dt_m[4] < dt_m[2] | dt_m[6] < dt_m[5]
  echo "Error: deadtime: the counted case's edges are out of order"
  quit 1
end
* photon 2 arrives (trigger through 0.5 V) 5 ps after its PWL start
let dt_ns = (dt_t1c + dt_hi + 5e-12 - dt_m[0]) * 1e9
let dt_rst_ns = (dt_m[6] - dt_m[5]) * 1e9
let dt_hi1_ns = (dt_m[3] - dt_m[1]) * 1e9
let dt_lo_ns = (dt_m[2] - dt_m[3]) * 1e9
let dt_hi2_ns = (dt_m[4] - dt_m[2]) * 1e9
echo "deadtime: $&dt_ns ns after $&dt_runs runs; rst width $&dt_rst_ns ns; dout high $&dt_hi1_ns ns, low $&dt_lo_ns ns, high $&dt_hi2_ns ns"
