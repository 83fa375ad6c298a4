Vilqar threshold: the detector's switching point VM at trim codes 0 and 7 and at the trimmed code
* VM is the anode voltage at which qg crosses VDD/2 in a DC sweep of the anode, with the
* reset pull-up off (rstb = VDD) and the quench path open (aqb = VDD), on the replica core of
* benches/lib/replica.sp. The trim search (benches/lib/trim.cmd) sweeps all eight codes and
* picks the one nearest 200 mV (architecture, VM budget row; R6).
* Prints, in mV: vth_mv (trimmed code; row threshold), vth_code0_mv and vth_code7_mv (rows
* threshold_sigma_code0 and threshold_sigma_code7 take their sigma over mismatch samples).
* Schematic figures (transistors).
.include ../ip/vq_core.sp
.include lib/replica.sp
.control
source benches/lib/trim.cmd
let vth_mv = trim_vm_mv
let vth_code0_mv = trim_vm[0] * 1000
let vth_code7_mv = trim_vm[7] * 1000
echo "trim_code = $&trim_code"
echo "vth_mv = $&vth_mv"
echo "vth_code0_mv = $&vth_code0_mv"
echo "vth_code7_mv = $&vth_code7_mv"
.endc
.end
