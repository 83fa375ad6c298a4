Vilqar dead: the shortest and longest dead time that the control pin vctl sets
* Prints (rows dead_time_min, dead_time_max):
*   t_min_ns   dead time at vctl = VDD (the pin's high end: shortest)
*   t_max_ns   dead time at vctl = 0 V (the pin's low end: longest; the floor timer alone)
* Dead time, by its one definition (R3; benches/lib/deadtime.cmd): the least delay from a first
* photon's avalanche onset at which a second photon gives its own dout pulse, bisected to
* <= 10 ps. Also echoed, not judged: the first event's rst width and dout's high and low widths
* at the counted bound (dout as a clock, R10); at vctl = VDD, the reset path (rst up to armed up
* in the first event of the widths run, run once more) and the reset timeout (rst's high width
* in a short run in which the bench holds the anode at VDD, so det stays high), and their ratio
* (R13: >= 1.5).
* Mode AQ+AR (aq_en = ar_en = VDD, pq_en = 0, vpq = 0), trimmed code (benches/lib/trim.cmd on
* the replica core), bench SPAD with no leakage; pins through 1 kOhm, dout loaded with 20 fF
* (benches/lib/frame.sp). The run starts armed (.ic); the first photon comes at 20 ns.
.include lib/frame.sp
.include lib/rails.sp
.include lib/modes.sp
.include lib/replica.sp
.param vpqv=0
.param dt_t1=20n dt_d2n=1 dt_d2p=0
.param dt_d2={dt_d2n*1e-9 + dt_d2p*1e-12}
VT trig 0 PWL(0 0 {dt_t1} 0 {dt_t1+10p} 1 {dt_t1+20p} 1 {dt_t1+30p} 0
+ {dt_t1+dt_d2} 0 {dt_t1+dt_d2+10p} 1 {dt_t1+dt_d2+20p} 1 {dt_t1+dt_d2+30p} 0)
* a defined start: armed (anode low, the monostable's latch clear), so that no operating point
* leaves the latch half-way; the transient's start-up then settles well before dt_t1
.ic v(anode)=0 v(xpix.xmono.q)=0
* timeout run only (hold=1): from 15 ns the bench holds the anode at VDD through 10 Ohm (far
* stronger than MN2), so det stays high and each reset ends on the timeout; hold=0: no current
.param hold=0
Vhc hc 0 PWL(0 0 15n 0 15.01n 1)
Bhold vdd anode I = {hold} * V(hc) * (V(vdd) - V(anode)) / 10
.csparam dt_t1c={dt_t1}
.csparam dt_vdd={vdd}
.control
set num_threads=1
source benches/lib/trim.cmd
* ---- vctl = VDD: the shortest dead time ----
alterparam vctlv = $&dt_vdd
reset
setplot const
let dt_guess = 4e-9
source benches/lib/deadtime.cmd
let t_min_ns = dt_ns
echo "dead: vctl at VDD: rst width $&dt_rst_ns ns; dout high $&dt_hi1_ns ns, low $&dt_lo_ns ns, high $&dt_hi2_ns ns"
* ---- vctl = VDD: the reset path, from the widths run (deadtime.cmd leaves the circuit as it
* was for that run; it runs once more with the same stop time and step limit)
setplot const
let dd_half = dt_vdd / 2
let dd_m = vector(6)
tran 2p $&dt_stop 0 $&dt_tmax
let dd_m[0] = time[length(time)-1]
let dd_a = -1
let dd_b = -1
meas tran dd_a when v(xpix.rst)=$&dd_half rise=1 td=$&dt_t1c
meas tran dd_b when v(xpix.armed)=$&dd_half rise=1 td=$&dt_t1c
let dd_m[1] = dd_a
let dd_m[2] = dd_b
set dd_plot = $curplot
setplot const
destroy $dd_plot
if dd_m[0] < dt_stop * 0.99999 | dd_m[1] < dt_t1c | dd_m[2] < dd_m[1]
  echo "Error: dead: the reset path (rst up to armed up) could not be measured"
  quit 1
end
let dd_path_ns = (dd_m[2] - dd_m[1]) * 1e9
* ---- vctl = VDD: the reset timeout, with the anode held at VDD from 15 ns (det stays high)
alterparam hold = 1
reset
tran 2p 40n 0 20p
let dd_m[0] = time[length(time)-1]
let dd_a = -1
let dd_b = -1
let dd_c = -1
meas tran dd_a when v(xpix.rst)=$&dd_half rise=1 td=15.01n
meas tran dd_b when v(xpix.rst)=$&dd_half fall=1 td=15.01n
meas tran dd_c find v(xpix.det) at=$&dd_b
let dd_m[3] = dd_a
let dd_m[4] = dd_b
let dd_m[5] = dd_c
set dd_plot = $curplot
setplot const
destroy $dd_plot
if dd_m[0] < 40e-9 * 0.99999 | dd_m[3] < 15e-9 | dd_m[4] < dd_m[3] | dd_m[5] < dd_half
  echo "Error: dead: the reset timeout could not be measured (an rst edge missing, or det fell)"
  quit 1
end
let dd_timeout_ns = (dd_m[4] - dd_m[3]) * 1e9
let dd_ratio = dd_timeout_ns / dd_path_ns
echo "dead: vctl at VDD: reset path (rst up to armed up) $&dd_path_ns ns; timeout (rst high, det held high) $&dd_timeout_ns ns; timeout / path $&dd_ratio"
alterparam hold = 0
* ---- vctl at its low end, 0 V: the longest dead time (the floor timer alone) ----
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
