*ng_script dt_trial.cmd: one trial of the dead-time bisection (an ngspice command file)
*
* Sourced by benches/lib/deadtime.cmd only, in the 'const' plot, with dt_x (the second photon's
* trigger delay after the first's, s), dt_tmax (the longest step), dt_tail, dt_t1c, dt_half and
* dt_m set. It runs the pair with that delay and leaves in dt_m:
*   [2] the second dout rise after the first trigger (-1: the second photon gave no pulse)
*   [5] the first rst rise after the first trigger (-1: none)
*   [7] the run's last time point
* and counts the run in dt_runs. A run that stopped before its stop time is an error, never a
* photon not counted. The delay goes to the deck as whole ns plus ps and the stop time as whole
* ns, since $& hands a value on with 6 significant digits.
let dt_xn = floor(dt_x * 1e9)
let dt_xp = (dt_x - dt_xn * 1e-9) * 1e12
alterparam dt_d2n = $&dt_xn
alterparam dt_d2p = $&dt_xp
reset
let dt_stop = ceil((dt_t1c + dt_x + dt_tail) * 1e9) * 1e-9
tran 2p $&dt_stop 0 $&dt_tmax
let dt_m[7] = time[length(time)-1]
let dt_c = -1
let dt_f = -1
meas tran dt_c when v(dout)=$&dt_half rise=2 td=$&dt_t1c
meas tran dt_f when v(xpix.rst)=$&dt_half rise=1 td=$&dt_t1c
let dt_m[2] = dt_c
let dt_m[5] = dt_f
set dt_plot = $curplot
setplot const
destroy $dt_plot
if dt_m[7] < dt_stop * 0.99999
  echo "Error: deadtime: a transient run stopped early (ngspice gave up before its stop time)"
  quit 1
end
let dt_runs = dt_runs + 1
