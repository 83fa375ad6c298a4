ctrl_read case, no counter
*------------------------------------------------------------------------------
* ctrl_read_nocosim.sp Counter read without vq_ctrl (must fail)
*------------------------------------------------------------------------------
* $ROOT is replaced by the project root; benches/lib/ctrl.sp is put beside this file.
.param vdd=1.2
.csparam dt_vdd={vdd}
Vd dout 0 PULSE(0 1.2 30n 50p 50p 1.6n 2.3n 37)
.include ctrl.sp
.control
alterparam ctrl_tf = 150n
reset
tran 10p 170n
source $ROOT/benches/lib/ctrl_read.cmd
print ctrl_count ctrl_edges
.endc
.end
