Vilqar idle bench
*------------------------------------------------------------------------------
* idle.sp              Armed pixel, 25 us idle with 1 nA leakage
*------------------------------------------------------------------------------

*---- include -----------------------------------------------------------------
.include lib/frame.sp
.include lib/rails.sp
.include lib/modes.sp
.include lib/replica.sp

*---- stimulus ----------------------------------------------------------------
.param ileak=1n
VT trig 0 0

*---- control -----------------------------------------------------------------
.csparam vddc={vdd}
.control
set num_threads=1
source benches/lib/trim.cmd

* AQ+AR, vctl = VDD, no photon
tran 1n 25u

* armed levels over the last 1 us
let qg_min = -1
let anode_max = -1
meas tran qg_min min v(xpix.qg) from=24u to=25u
meas tran anode_max max v(anode) from=24u to=25u
if qg_min < 0 | anode_max < -0.5
  echo "Error: idle: the armed levels could not be measured"
  quit 1
end

* dout edges after the start-up reset, which ends well before 1 us
let dout_max = -1
meas tran dout_max max v(dout) from=1u to=25u
let dout_edges = 0
if dout_max > 0.5*vddc
  let n = 0
  let k = 1
  while k <= 1000
    let dout_rise = -1
    meas tran dout_rise when v(dout)=0.5*vddc rise=$&k from=1u
    if dout_rise < 0
      break
    end
    let n = k
    let k = k + 1
  end
  let dout_edges = n
end

* figures
let droop_mv = (vddc - qg_min) * 1000
let anode_mv = anode_max * 1000
print droop_mv anode_mv dout_edges
.endc
.end
