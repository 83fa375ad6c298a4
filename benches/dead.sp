Vilqar dead: the shortest and longest dead time that the control pin vctl sets
* Prints (rows dead_time_min, dead_time_max):
*   t_min_ns   dead time at vctl = VDD (the pin's high end: shortest)
*   t_max_ns   dead time at vctl = 0.38 V (the pin's low end: longest)
* Dead time, by its one definition (R3; benches/lib/deadtime.cmd): the least delay from a first
* photon's avalanche onset at which a second photon gives its own dout pulse, bisected to
* <= 10 ps. Also echoed, not judged: the first event's rst width and dout's high and low widths
* at the counted bound (dout as a clock, R10).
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
* ---- vctl at its low end: the longest dead time ----
alterparam vctlv = 0.38
reset
setplot const
let dt_guess = 40e-9
source benches/lib/deadtime.cmd
let t_max_ns = dt_ns
echo "dead: vctl at 0.38 V: rst width $&dt_rst_ns ns; dout high $&dt_hi1_ns ns, low $&dt_lo_ns ns, high $&dt_hi2_ns ns"
print t_min_ns t_max_ns
.endc
.end
