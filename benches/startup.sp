Vilqar startup bench
*------------------------------------------------------------------------------
* startup.sp           Power-up and power-down in the supply order
*------------------------------------------------------------------------------

*---- include -----------------------------------------------------------------
.include lib/frame.sp
.include lib/modes.sp
.include lib/replica.sp

*---- stimulus ----------------------------------------------------------------
* Supply order: VB up first and down last (VB >= VDD at all times), the cathode up last and
* down first at 0.1 V/us or slower. The junction's displacement current, 100 fF x 0.1 V/us =
* 10 nA, is then within what the keeper holds. At 10 V/us the anode went to -115 mV on
* power-down (1.58 V gate to well on MP1); at 1 V/us it crept up on power-up until the pixel
* fired, every 2 us or so at ff_hot.
.param hold=0
* VB 10-110 ns, VDD 200-300 ns, cathode from 400 ns (up by about 114 us); down in reverse
* order: cathode from 120 us (down by about 234 us), VDD at 235 us, VB at 236 us
.param tk_up=400n tk_dn=120u tramp_k={(10 + vdd)/0.1e6}
VDD vdd 0 PWL(0 0 200n 0 300n {vdd} 235u {vdd} 235.1u 0)
VB vb 0 PWL(0 0 10n 0 110n {vb} 236u {vb} 236.1u 0)
VK k 0 PWL(0 0 {tk_up} 0 {tk_up + tramp_k} {10 + vdd} {tk_dn} {10 + vdd} {tk_dn + tramp_k} 0)
VT trig 0 0
* bench switch holding the anode at VDD until VDD reaches 90% (hold = 1 only)
Vhold hctl 0 PWL(0 {hold} 290n {hold} 291n 0)
Shold anode vdd hctl 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e12

*---- control -----------------------------------------------------------------
.csparam vddc={vdd}
.control
set num_threads=1

* trim code 7 throughout
alterparam c0=1
alterparam c1=1
alterparam c2=1
reset

* two runs: anode low at power-up, then held at VDD until VDD is at 90 %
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

  * armed for good: qg above 0.9 VDD, rst below 0.1 VDD
  let qg_rise = -1
  let rst_fall = -1
  let qg_end = -1
  let rst_end = -1
  meas tran qg_end find v(xpix.qg) at=115u
  meas tran rst_end find v(xpix.rst) at=115u
  if qg_end < 0.9*vddc | rst_end > 0.1*vddc
    echo "Error: startup: the pixel is not armed with every supply up (12.5 us)"
    quit 1
  end
  meas tran qg_rise when v(xpix.qg)=0.9*vddc rise=last from=10n to=115u
  meas tran rst_fall when v(xpix.rst)=0.1*vddc fall=last from=10n to=115u
  let tarm = t90
  if qg_rise > tarm
    let tarm = qg_rise
  end
  if rst_fall > tarm
    let tarm = rst_fall
  end
  if run = 0
    let t_arm_low_ns = (tarm - t90) * 1e9
  else
    let t_arm_high_ns = (tarm - t90) * 1e9
  end

  * gate to well over the whole run
  source benches/lib/vgw.cmd
  if vgw > vgw_all
    let vgw_all = vgw
  end
  let run = run + 1
end

* figures
let t_arm_ns = t_arm_low_ns
if t_arm_high_ns > t_arm_ns
  let t_arm_ns = t_arm_high_ns
end
let vgw_max_v = vgw_all
print t_arm_low_ns t_arm_high_ns t_arm_ns vgw_max_v
.endc
.end
