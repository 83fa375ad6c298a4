*ng_script trim.cmd: the global trim search, shared by the Vilqar benches (an ngspice command file)
*
* Run it from a deck's .control section with:   source benches/lib/trim.cmd
* (the first line must start with *ng_script, so that ngspice runs this file as commands and
* does not load it as a new circuit).
*
* What the calling deck must contain:
*   - .include of ip/vq_core.sp (directly or through ip/vilqar_pixel.sp) and of
*     benches/lib/replica.sp, which brings .param c0 c1 c2, the trim sources Vt0..Vt2 on nets
*     t0 t1 t2, the replica core xrep with its anode on the DC source Vrep and its output on
*     rep_qg, and the vector trim_vdd (.csparam);
*   - the pixel's trim pins on nets t0 t1 t2;
*   - no vectors or variables of its own whose names begin with trim_.
*
* What it does: for each code k = 0..7 (c0 = LSB) it sets c0 c1 c2 by alterparam, resets, and
* sweeps Vrep from 0 to 0.8 V in 1 mV steps (DC). VM(k) is the anode voltage at which rep_qg
* falls through VDD/2. The chosen code is the one whose VM is nearest 200 mV (the lowest code
* on a tie). It builds the replica for its sweeps (alterparam replica = 1) and ends with it left
* out again, c0 c1 c2 set to the chosen code and the circuit reset, so that the deck's next
* analysis runs the pixel alone at the trimmed code. The mismatch sample stays the same across
* alterparam and reset.
*
* What it leaves (vectors in the 'const' plot):
*   trim_code     the chosen code, 0..7
*   trim_vm_mv    VM at the chosen code, mV
*   trim_vm       VM at codes 0..7, V (trim_vm[0] is code 0)
*   trim_b0 trim_b1 trim_b2   the chosen code's bits
* On a failure (no crossing in the sweep) it prints an "Error:" line and quits with code 1.
*
* Target and rule: architecture, VM budget row (trim rule: code nearest 200 mV) and R6.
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
  let trim_x = -1
  meas dc trim_x when v(rep_qg)=trim_half fall=1
  if trim_x < 0
    echo "Error: trim: rep_qg does not fall through VDD/2 below 0.8 V at code $&trim_k"
    quit 1
  end
  let trim_vm[trim_k] = trim_x
  set trim_plot = $curplot
  setplot const
  destroy $trim_plot
  let trim_k = trim_k + 1
end
* the code nearest 200 mV; a strict comparison keeps the lowest code on a tie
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
