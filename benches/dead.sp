Vilqar dead bench
*------------------------------------------------------------------------------
* dead.sp              Shortest and longest dead time set by vctl
*------------------------------------------------------------------------------

*---- include -----------------------------------------------------------------
.include lib/frame.sp
.include lib/rails.sp
.include lib/modes.sp
.include lib/replica.sp

*---- stimulus ----------------------------------------------------------------
.param vpqv=0
* photon pair for deadtime.cmd, the first at 20 ns
.param dt_t1=20n dt_d2n=1 dt_d2p=0
.param dt_d2={dt_d2n*1e-9 + dt_d2p*1e-12}
VT trig 0 PWL(0 0 {dt_t1} 0 {dt_t1+10p} 1 {dt_t1+20p} 1 {dt_t1+30p} 0
+ {dt_t1+dt_d2} 0 {dt_t1+dt_d2+10p} 1 {dt_t1+dt_d2+20p} 1 {dt_t1+dt_d2+30p} 0)
* Start armed (anode low, the monostable's latch clear), so that no operating point leaves the
* latch half-way.
.ic v(anode)=0 v(xpix.latch)=0
* anode held at VDD from 15 ns in the timeout run alone (hold = 1): through 10 Ohm, far
* stronger than MN2, so det stays high and each reset ends on the timeout
.param hold=0
Vhc hc 0 PWL(0 0 15n 0 15.01n 1)
Bhold vdd anode I = {hold} * V(hc) * (V(vdd) - V(anode)) / 10

*---- control -----------------------------------------------------------------
.csparam dt_t1c={dt_t1}
.csparam dt_vdd={vdd}
.control
set num_threads=1
source benches/lib/trim.cmd

* shortest dead time, vctl = VDD; the widths run also gives the reset path
alterparam vctlv = $&dt_vdd
reset
setplot const
let dt_guess = 4e-9
set dt_reset_path
source benches/lib/deadtime.cmd
unset dt_reset_path
let t_min_ns = dt_ns
echo "dead: vctl at VDD: rst width $&dt_rst_ns ns; dout high $&dt_hi1_ns ns, low $&dt_lo_ns ns, high $&dt_hi2_ns ns"
if dt_path_ns < 0
  echo "Error: dead: the reset path (rst up to armed up) could not be measured"
  quit 1
end
let reset_path_ns = dt_path_ns

* reset timeout at vctl = VDD, the anode held at VDD from 15 ns
let half = dt_vdd / 2
let timeout_values = vector(4)
alterparam hold = 1
reset
tran 2p 40n 0 20p
let timeout_values[0] = time[length(time)-1]
let rst_rise = -1
let rst_fall = -1
let det_level = -1
meas tran rst_rise when v(xpix.rst)=$&half rise=1 td=15.01n
meas tran rst_fall when v(xpix.rst)=$&half fall=1 td=15.01n
meas tran det_level find v(xpix.det) at=$&rst_fall
let timeout_values[1] = rst_rise
let timeout_values[2] = rst_fall
let timeout_values[3] = det_level
set timeout_plot = $curplot
setplot const
destroy $timeout_plot
if timeout_values[0] < 40e-9 * 0.99999 | timeout_values[1] < 15e-9 | timeout_values[2] < timeout_values[1] | timeout_values[3] < half
  echo "Error: dead: the reset timeout could not be measured (an rst edge missing, or det fell)"
  quit 1
end
let timeout_ns = (timeout_values[2] - timeout_values[1]) * 1e9
let timeout_ratio = timeout_ns / reset_path_ns
echo "dead: vctl at VDD: reset path (rst up to armed up) $&reset_path_ns ns; timeout (rst high, det held high) $&timeout_ns ns; timeout / path $&timeout_ratio"
alterparam hold = 0

* longest dead time, vctl = 0 V: the floor timer alone
alterparam vctlv = 0
reset
setplot const
let dt_guess = 40e-9
source benches/lib/deadtime.cmd
let t_max_ns = dt_ns
echo "dead: vctl at 0 V: rst width $&dt_rst_ns ns; dout high $&dt_hi1_ns ns, low $&dt_lo_ns ns, high $&dt_hi2_ns ns"
print t_min_ns t_max_ns
.endc
.end
