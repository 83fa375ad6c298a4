*ng_script
*------------------------------------------------------------------------------
* trim.cmd             Global trim search on the replica core
*------------------------------------------------------------------------------
* The deck includes ip/vq_core.sp and benches/lib/replica.sp, wires the pixel's trim pins to
* t0 t1 t2 and keeps no vectors or variables of its own named trim_*. The search builds the
* replica for its sweeps alone, and ends with the chosen code set and the circuit reset. The
* mismatch sample stays the same across alterparam and reset.

*---- VM at each code: DC sweep of the replica's anode ------------------------
setplot const
alterparam replica = 1
let trim_half = trim_vdd / 2
let trim_vm = vector(8)
let trim_k = 0
while trim_k < 8
  let trim_b0 = trim_k - 2 * floor(trim_k / 2)
  let trim_b1 = floor(trim_k / 2) - 2 * floor(trim_k / 4)
  let trim_b2 = floor(trim_k / 4)
  alterparam c0 = $&trim_b0
  alterparam c1 = $&trim_b1
  alterparam c2 = $&trim_b2
  reset
  dc Vrep 0 0.8 1m
  let trim_crossing = -1
  meas dc trim_crossing when v(rep_qg)=trim_half fall=1
  if trim_crossing < 0
    echo "Error: trim: rep_qg does not fall through VDD/2 below 0.8 V at code $&trim_k"
    quit 1
  end
  let trim_vm[trim_k] = trim_crossing
  set trim_plot = $curplot
  setplot const
  destroy $trim_plot
  let trim_k = trim_k + 1
end

*---- code nearest 200 mV -----------------------------------------------------
* a strict comparison keeps the lowest code on a tie
let trim_code = 0
let trim_best = abs(trim_vm[0] - 0.2)
let trim_k = 1
while trim_k < 8
  let trim_d = abs(trim_vm[trim_k] - 0.2)
  if trim_d < trim_best
    let trim_best = trim_d
    let trim_code = trim_k
  end
  let trim_k = trim_k + 1
end

*---- chosen code set, replica left out ---------------------------------------
let trim_vm_mv = trim_vm[trim_code] * 1000
let trim_b0 = trim_code - 2 * floor(trim_code / 2)
let trim_b1 = floor(trim_code / 2) - 2 * floor(trim_code / 4)
let trim_b2 = floor(trim_code / 4)
alterparam c0 = $&trim_b0
alterparam c1 = $&trim_b1
alterparam c2 = $&trim_b2
alterparam replica = 0
reset
echo "trim: code $&trim_code, VM $&trim_vm_mv mV"
