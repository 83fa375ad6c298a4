Vilqar startup: power-up and power-down in the datasheet's supply order, trim code 7
* Datasheet rule (R9): VB >= VDD at all times (VB up first, down last); the cathode up last and
* down first, at <= 0.1 V/us: the junction's displacement current, 100 fF x 0.1 V/us = 10 nA, is
* then within what the armed keeper is sized to hold (>= 10 x 1 nA, R1). At 10 V/us the anode
* went to -115 mV on power-down (1.58 V gate to well on MP1), and at 1 V/us the anode crept up
* on power-up until the pixel fired, every ~2 us at ff_hot (doc/failures.md).
* Trim code 7 (the highest well bias) throughout.
* Prints (rows startup, gate_to_well_sequencing):
*   t_arm_low_ns   anode low at power-up: VDD at 90% to the pixel armed (qg above 0.9 VDD and
*                  rst below 0.1 VDD for good, through the cathode's ramp up to 115 us)
*   t_arm_high_ns  the same with the anode held at VDD through 1 kOhm until VDD reaches 90%
*                  (the quench latch's other state, R2)
*   t_arm_ns       the larger of the two
*   vgw_max_v      largest gate-to-well voltage of any device over power-up and power-down, both runs
.include lib/frame.sp
.include lib/modes.sp
.include lib/replica.sp
.param hold=0
* supply ramps: VB 10-110 ns, VDD 200-300 ns, cathode from 400 ns at 0.1 V/us (up by ~114 us);
* down in reverse order: cathode from 120 us (down by ~234 us), VDD at 235 us, VB at 236 us
.param tk_up=400n tk_dn=120u tramp_k={(10 + vdd)/0.1e6}
VDD vdd 0 PWL(0 0 200n 0 300n {vdd} 235u {vdd} 235.1u 0)
VB vb 0 PWL(0 0 10n 0 110n {vb} 236u {vb} 236.1u 0)
VK k 0 PWL(0 0 {tk_up} 0 {tk_up + tramp_k} {10 + vdd} {tk_dn} {10 + vdd} {tk_dn + tramp_k} 0)
VT trig 0 0
* bench switch holding the anode at VDD until VDD reaches 90% (hold = 1 only)
Vhold hctl 0 PWL(0 {hold} 290n {hold} 291n 0)
Shold anode vdd hctl 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e12
.csparam vddc={vdd}
.control
set num_threads=1
alterparam c0=1
alterparam c1=1
alterparam c2=1
reset
let t90 = 290n
let t_arm_low_ns = -1
let t_arm_high_ns = -1
let vgw_all = 0
let run = 0
while run < 2
  if run = 1
    alterparam hold=1
    reset
  end
  tran 1n 238u 0 10n
  let tqg = -1
  let trst = -1
  let qgend = -1
  let rstend = -1
  meas tran qgend find v(xpix.qg) at=115u
  meas tran rstend find v(xpix.rst) at=115u
  if qgend < 0.9*vddc | rstend > 0.1*vddc
    echo "Error: startup: the pixel is not armed with every supply up (12.5 us)"
    quit 1
  end
  meas tran tqg when v(xpix.qg)=0.9*vddc rise=last from=10n to=115u
  meas tran trst when v(xpix.rst)=0.1*vddc fall=last from=10n to=115u
  let tarm = t90
  if tqg > tarm
    let tarm = tqg
  end
  if trst > tarm
    let tarm = trst
  end
  if run = 0
    let t_arm_low_ns = (tarm - t90) * 1e9
  else
    let t_arm_high_ns = (tarm - t90) * 1e9
  end
  source benches/lib/vgw.cmd
  if vgw > vgw_all
    let vgw_all = vgw
  end
  let run = run + 1
end
let t_arm_ns = t_arm_low_ns
if t_arm_high_ns > t_arm_ns
  let t_arm_ns = t_arm_high_ns
end
let vgw_max_v = vgw_all
print t_arm_low_ns t_arm_high_ns t_arm_ns vgw_max_v
.endc
.end
