Vilqar idle: the pixel armed for 25 us with no photon and 1 nA of junction leakage
* Prints (row idle_output, R1):
*   droop_mv      VDD minus the lowest detector output qg over the last 1 us
*   anode_mv      the highest anode voltage over the last 1 us
*   dout_edges    dout rising edges after the start-up reset (must be 0: no false count)
* Mode AQ+AR, vctl = VDD, trimmed code (benches/lib/trim.cmd), bench SPAD leakage 1 nA.
.include lib/frame.sp
.include lib/rails.sp
.include lib/modes.sp
.include lib/replica.sp
.param ileak=1n
VT trig 0 0
.csparam vddc={vdd}
.control
set num_threads=1
source benches/lib/trim.cmd
tran 1n 25u
let qgmin = -1
let amax = -1
meas tran qgmin min v(xpix.qg) from=24u to=25u
meas tran amax max v(anode) from=24u to=25u
if qgmin < 0 | amax < -0.5
  echo "Error: idle: the armed levels could not be measured"
  quit 1
end
* the start-up reset ends well before 1 us; count dout edges from there on
let dmax = -1
meas tran dmax max v(dout) from=1u to=25u
let dout_edges = 0
if dmax > 0.5*vddc
  let n = 0
  let k = 1
  while k <= 1000
    let te = -1
    meas tran te when v(dout)=0.5*vddc rise=$&k from=1u
    if te < 0
      break
    end
    let n = k
    let k = k + 1
  end
  let dout_edges = n
end
let droop_mv = (vddc - qgmin) * 1000
let anode_mv = amax * 1000
print droop_mv anode_mv dout_edges
.endc
.end
