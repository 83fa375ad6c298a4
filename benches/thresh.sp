Vilqar thresh bench
*------------------------------------------------------------------------------
* thresh.sp            Detector switching point VM at codes 0, 7, trimmed
*------------------------------------------------------------------------------

*---- include -----------------------------------------------------------------
.include ../ip/vq_core.sp
.include lib/replica.sp

*---- control -----------------------------------------------------------------
* VM is the anode voltage at which qg crosses VDD/2 (trim.cmd's sweeps on the replica core)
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
