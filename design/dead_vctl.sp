Vilqar dead time against vctl
*------------------------------------------------------------------------------
* dead_vctl.sp         Dead time at seven vctl points, 0 V to VDD
*------------------------------------------------------------------------------

*---- include -----------------------------------------------------------------
.include ../benches/lib/frame.sp
.include ../benches/lib/rails.sp
.include ../benches/lib/modes.sp
.include ../benches/lib/replica.sp

*---- stimulus ----------------------------------------------------------------
.param vpqv=0
* photon pair for deadtime.cmd, the first at 20 ns
.param dt_t1=20n dt_d2n=1 dt_d2p=0
.param dt_d2={dt_d2n*1e-9 + dt_d2p*1e-12}
VT trig 0 PWL(0 0 {dt_t1} 0 {dt_t1+10p} 1 {dt_t1+20p} 1 {dt_t1+30p} 0
+ {dt_t1+dt_d2} 0 {dt_t1+dt_d2+10p} 1 {dt_t1+dt_d2+20p} 1 {dt_t1+dt_d2+30p} 0)
* start armed
.ic v(anode)=0 v(xpix.latch)=0

*---- control -----------------------------------------------------------------
.csparam dt_t1c={dt_t1}
.csparam dt_vdd={vdd}
.control
set num_threads=1
source benches/lib/trim.cmd
* each guess is an upper estimate; deadtime.cmd doubles a short one

* vctl = 0 V
alterparam vctlv = 0
reset
setplot const
let dt_guess = 200e-9
source benches/lib/deadtime.cmd
echo "dead_v000_ns = $&dt_ns"

* vctl = 0.4 V
alterparam vctlv = 0.4
reset
setplot const
let dt_guess = 200e-9
source benches/lib/deadtime.cmd
echo "dead_v040_ns = $&dt_ns"

* vctl = 0.5 V
alterparam vctlv = 0.5
reset
setplot const
let dt_guess = 200e-9
source benches/lib/deadtime.cmd
echo "dead_v050_ns = $&dt_ns"

* vctl = 0.6 V
alterparam vctlv = 0.6
reset
setplot const
let dt_guess = 100e-9
source benches/lib/deadtime.cmd
echo "dead_v060_ns = $&dt_ns"

* vctl = 0.7 V
alterparam vctlv = 0.7
reset
setplot const
let dt_guess = 25e-9
source benches/lib/deadtime.cmd
echo "dead_v070_ns = $&dt_ns"

* vctl = 0.85 V
alterparam vctlv = 0.85
reset
setplot const
let dt_guess = 10e-9
source benches/lib/deadtime.cmd
echo "dead_v085_ns = $&dt_ns"

* vctl = VDD
alterparam vctlv = $&dt_vdd
reset
setplot const
let dt_guess = 4e-9
source benches/lib/deadtime.cmd
echo "dead_vdd_ns = $&dt_ns"
.endc
.end
