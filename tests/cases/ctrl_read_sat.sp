ctrl_read case, saturation
*------------------------------------------------------------------------------
* ctrl_read_sat.sp     Counter read, 5000 pulses, saturates (must fail)
*------------------------------------------------------------------------------
* $ROOT is replaced by the project root; benches/lib/ctrl.sp is put beside this file.
.param vdd=1.2
.csparam dt_vdd={vdd}
Vd dout 0 PULSE(0 1.2 30n 50p 50p 1.6n 2.3n 5000)
.include ctrl.sp
.control
alterparam ctrl_tf = 11.6u
alterparam cosim = 1
reset
tran 10p 11.62u 0 100p
source $ROOT/benches/lib/ctrl_read.cmd
print ctrl_count ctrl_edges
.endc
.end
