*ng_script
*------------------------------------------------------------------------------
* deadtime.cmd         Dead time by bisection on a photon pair
*------------------------------------------------------------------------------
* The dead time is the least delay, from the first photon's avalanche onset, at which a second
* photon gives its own dout pulse. The deck defines the photon pair on .param dt_t1, dt_d2n and
* dt_d2p as benches/dead.sp does, sets dt_guess (an upper estimate, s) in the const plot, and
* keeps no vectors or variables of its own named dt_*. With the variable dt_reset_path set, the
* widths run also measures the reset path (rst up to armed up), which needs v(xpix.armed).
*
* ngspice hands a vector to a command ($&) with 6 significant digits, so the second photon's
* delay goes to the deck as whole ns (dt_d2n) plus ps (dt_d2p), and stop times are whole ns:
* both then pass unrounded (to 1 fs) up to 1 ms.

*---- set-up ------------------------------------------------------------------
setplot const
let dt_half = dt_vdd / 2
let dt_m = vector(9)
let dt_runs = 0
* Every run copies its measures into dt_m, -1 where a measure found nothing:
* [0] onset, [1] first dout rise, [2] second dout rise, [3] first dout fall, [4] second dout
* fall, [5] rst rise, [6] rst fall, [7] the run's last time point, [8] armed rise.
* Edges count from the first photon's trigger on (td), so a start-up reset's pulse is not
* counted. A run that stops early (as on 'timestep too small') is an error, never a photon
* not counted.
let dt_lo = 0.2e-9
let dt_hi = dt_guess
let dt_tail = 15e-9
* Steps of at most 100 ps: 160 ps stopped with 'timestep too small' at sf_cold at the end of a
* 74 ns hold-off (vctl = 0), and 5 ns at the reset edge of an 80 us one. It makes a dead run
* about 40 % longer (166 to 209 s in CI).
let dt_tcap = 100e-12

*---- lower bound: a second photon at 0.2 ns must not count -------------------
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
let dt_onset = -1
let dt_first_rise = -1
let dt_second_rise = -1
meas tran dt_onset when v(xspad.s)=0.5 rise=1
meas tran dt_first_rise when v(dout)=$&dt_half rise=1 td=$&dt_t1c
meas tran dt_second_rise when v(dout)=$&dt_half rise=2 td=$&dt_t1c
* armed check: dout and anode levels at the first trigger, in [3] and [4]
let dt_dout_level = -1
let dt_anode_level = -1
meas tran dt_dout_level find v(dout) at=$&dt_t1c
meas tran dt_anode_level find v(anode) at=$&dt_t1c
let dt_m[0] = dt_onset
let dt_m[1] = dt_first_rise
let dt_m[2] = dt_second_rise
let dt_m[3] = dt_dout_level
let dt_m[4] = dt_anode_level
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

*---- upper bound: dt_hi doubled until the second photon counts ---------------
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

*---- bracket narrowed around the first reset ---------------------------------
* The bound lies just after rst rises: the SPAD can latch again once the reset has pulled the
* anode below VDD - 0.1 V. So x_r - 0.5 ns must not count and x_r + 3 ns must (x_r: the
* counted run's rst rise); where a run disagrees, the bracket from the doubling stands. This
* saves about 20 runs of the whole hold-off.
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

*---- bisection to 10 ps, at most 40 runs -------------------------------------
* Whether a photon right at the bound latches the SPAD can hang on the step size, so every
* bisection run and the widths run take one step limit, set from the bracket.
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

*---- widths: second photon 20 ps past the counted bound ----------------------
* The circuit is left as set for this run.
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
let dt_onset = -1
let dt_first_rise = -1
let dt_second_rise = -1
let dt_first_fall = -1
let dt_second_fall = -1
let dt_rst_rise = -1
let dt_rst_fall = -1
let dt_armed_rise = -1
meas tran dt_onset when v(xspad.s)=0.5 rise=1
meas tran dt_first_rise when v(dout)=$&dt_half rise=1 td=$&dt_t1c
meas tran dt_second_rise when v(dout)=$&dt_half rise=2 td=$&dt_t1c
meas tran dt_first_fall when v(dout)=$&dt_half fall=1 td=$&dt_t1c
meas tran dt_second_fall when v(dout)=$&dt_half fall=2 td=$&dt_t1c
meas tran dt_rst_rise when v(xpix.rst)=$&dt_half rise=1 td=$&dt_t1c
meas tran dt_rst_fall when v(xpix.rst)=$&dt_half fall=1 td=$&dt_t1c
if $?dt_reset_path
  meas tran dt_armed_rise when v(xpix.armed)=$&dt_half rise=1 td=$&dt_t1c
end
let dt_m[0] = dt_onset
let dt_m[1] = dt_first_rise
let dt_m[2] = dt_second_rise
let dt_m[3] = dt_first_fall
let dt_m[4] = dt_second_fall
let dt_m[5] = dt_rst_rise
let dt_m[6] = dt_rst_fall
let dt_m[8] = dt_armed_rise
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

*---- results, in the const plot ----------------------------------------------
* photon 2 arrives (trigger through 0.5 V) 5 ps after its PWL start
let dt_ns = (dt_t1c + dt_hi + 5e-12 - dt_m[0]) * 1e9
let dt_rst_ns = (dt_m[6] - dt_m[5]) * 1e9
let dt_hi1_ns = (dt_m[3] - dt_m[1]) * 1e9
let dt_lo_ns = (dt_m[2] - dt_m[3]) * 1e9
let dt_hi2_ns = (dt_m[4] - dt_m[2]) * 1e9
* reset path, rst up to armed up; negative where it was not measured
let dt_path_ns = (dt_m[8] - dt_m[5]) * 1e9
echo "deadtime: $&dt_ns ns after $&dt_runs runs; rst width $&dt_rst_ns ns; dout high $&dt_hi1_ns ns, low $&dt_lo_ns ns, high $&dt_hi2_ns ns"
