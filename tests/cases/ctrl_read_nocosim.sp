ctrl_read case: the run without vq_ctrl (cosim = 0): no count bits to read
* Test input of tests/test_ctrl_read.py (must fail); the test puts benches/lib/ctrl.sp beside it, $ROOT replaced by the project root.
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
