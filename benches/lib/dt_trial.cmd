*ng_script
*------------------------------------------------------------------------------
* dt_trial.cmd         One trial of the dead-time bisection
*------------------------------------------------------------------------------
* Sourced by benches/lib/deadtime.cmd alone, in the const plot, with dt_x (the second photon's
* delay, s) and dt_tmax set; it leaves dt_m[2], [5] and [7] and counts the run in dt_runs.

*---- the pair at delay dt_x --------------------------------------------------
let dt_xn = floor(dt_x * 1e9)
let dt_xp = (dt_x - dt_xn * 1e-9) * 1e12
alterparam dt_d2n = $&dt_xn
alterparam dt_d2p = $&dt_xp
reset
let dt_stop = ceil((dt_t1c + dt_x + dt_tail) * 1e9) * 1e-9
tran 2p $&dt_stop 0 $&dt_tmax

*---- second dout rise, first rst rise, last time point -----------------------
let dt_m[7] = time[length(time)-1]
let dt_second_rise = -1
let dt_rst_rise = -1
meas tran dt_second_rise when v(dout)=$&dt_half rise=2 td=$&dt_t1c
meas tran dt_rst_rise when v(xpix.rst)=$&dt_half rise=1 td=$&dt_t1c
let dt_m[2] = dt_second_rise
let dt_m[5] = dt_rst_rise
set dt_plot = $curplot
setplot const
destroy $dt_plot
if dt_m[7] < dt_stop * 0.99999
  echo "Error: deadtime: a transient run stopped early (ngspice gave up before its stop time)"
  quit 1
end
let dt_runs = dt_runs + 1
