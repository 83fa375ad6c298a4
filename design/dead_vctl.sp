Vilqar dead time against vctl (a long sweep, outside CI: design/sweeps.toml, make dead-vctl)
* Prints, for each vctl point (0, 0.4, 0.5, 0.6, 0.7, 0.85 V and VDD), not judged:
*   dead_vNNN_ns   the dead time at vctl = N.NN V, by its one definition (benches/lib/deadtime.cmd:
*                  the least delay from a first photon's avalanche onset at which a second photon
*                  gives its own dout pulse, bisected to <= 10 ps)
* Same set-up as benches/dead.sp: mode AQ+AR, trimmed code (benches/lib/trim.cmd), bench SPAD with
* no leakage, pins through 1 kOhm, dout loaded with 20 fF; the run starts armed, first photon at
* 20 ns. The guess for each point is an upper estimate; deadtime.cmd doubles it when short.
.include ../benches/lib/frame.sp
.include ../benches/lib/rails.sp
.include ../benches/lib/modes.sp
.include ../benches/lib/replica.sp
.param vpqv=0
.param dt_t1=20n dt_d2n=1 dt_d2p=0
.param dt_d2={dt_d2n*1e-9 + dt_d2p*1e-12}
VT trig 0 PWL(0 0 {dt_t1} 0 {dt_t1+10p} 1 {dt_t1+20p} 1 {dt_t1+30p} 0
+ {dt_t1+dt_d2} 0 {dt_t1+dt_d2+10p} 1 {dt_t1+dt_d2+20p} 1 {dt_t1+dt_d2+30p} 0)
.ic v(anode)=0 v(xpix.xmono.q)=0
.csparam dt_t1c={dt_t1}
.csparam dt_vdd={vdd}
.control
set num_threads=1
source benches/lib/trim.cmd
* ---- vctl = 0 V
alterparam vctlv = 0
reset
setplot const
let dt_guess = 200e-9
source benches/lib/deadtime.cmd
echo "dead_v000_ns = $&dt_ns"
* ---- vctl = 0.4 V
alterparam vctlv = 0.4
reset
setplot const
let dt_guess = 200e-9
source benches/lib/deadtime.cmd
echo "dead_v040_ns = $&dt_ns"
* ---- vctl = 0.5 V
alterparam vctlv = 0.5
reset
setplot const
let dt_guess = 200e-9
source benches/lib/deadtime.cmd
echo "dead_v050_ns = $&dt_ns"
* ---- vctl = 0.6 V
alterparam vctlv = 0.6
reset
setplot const
let dt_guess = 100e-9
source benches/lib/deadtime.cmd
echo "dead_v060_ns = $&dt_ns"
* ---- vctl = 0.7 V
alterparam vctlv = 0.7
reset
setplot const
let dt_guess = 25e-9
source benches/lib/deadtime.cmd
echo "dead_v070_ns = $&dt_ns"
* ---- vctl = 0.85 V
alterparam vctlv = 0.85
reset
setplot const
let dt_guess = 10e-9
source benches/lib/deadtime.cmd
echo "dead_v085_ns = $&dt_ns"
* ---- vctl = VDD
alterparam vctlv = $&dt_vdd
reset
setplot const
let dt_guess = 4e-9
source benches/lib/deadtime.cmd
echo "dead_vdd_ns = $&dt_ns"
.endc
.end
