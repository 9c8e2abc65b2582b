* restart.sp  restart with out charged and the pumps discharged
*----------------------------------------------------------------------
.include $ROOT/benches/core_harness.inc
.include $ROOT/benches/clkgen_start.inc

* Every bucket and driver output starts at 0 V, as after a long pause in
* which leakage has emptied them, while out still holds 4.4 V. The
* operating point settles the divider, the wells and the logic around
* them.
cload out 0 2n
.ic v(out)=4.4
.ic v(xcore.xpm0.t1_a)=0 v(xcore.xpm0.t2_a)=0 v(xcore.xpm0.t3_a)=0 v(xcore.xpm0.b1_a)=0 v(xcore.xpm0.b2_a)=0 v(xcore.xpm0.b3_a)=0
.ic v(xcore.xpm0.t1_b)=0 v(xcore.xpm0.t2_b)=0 v(xcore.xpm0.t3_b)=0 v(xcore.xpm0.b1_b)=0 v(xcore.xpm0.b2_b)=0 v(xcore.xpm0.b3_b)=0
.ic v(xcore.xpm0.charge_gate_a)=0 v(xcore.xpm0.stack1_gate_a)=0 v(xcore.xpm0.stack2_gate_a)=0 v(xcore.xpm0.charge_gate_b)=0 v(xcore.xpm0.stack1_gate_b)=0 v(xcore.xpm0.stack2_gate_b)=0
.ic v(xcore.xpm1.t1_a)=0 v(xcore.xpm1.t2_a)=0 v(xcore.xpm1.t3_a)=0 v(xcore.xpm1.b1_a)=0 v(xcore.xpm1.b2_a)=0 v(xcore.xpm1.b3_a)=0
.ic v(xcore.xpm1.t1_b)=0 v(xcore.xpm1.t2_b)=0 v(xcore.xpm1.t3_b)=0 v(xcore.xpm1.b1_b)=0 v(xcore.xpm1.b2_b)=0 v(xcore.xpm1.b3_b)=0
.ic v(xcore.xpm1.charge_gate_a)=0 v(xcore.xpm1.stack1_gate_a)=0 v(xcore.xpm1.stack2_gate_a)=0 v(xcore.xpm1.charge_gate_b)=0 v(xcore.xpm1.stack1_gate_b)=0 v(xcore.xpm1.stack2_gate_b)=0
.ic v(xcore.xpm2.t1_a)=0 v(xcore.xpm2.t2_a)=0 v(xcore.xpm2.t3_a)=0 v(xcore.xpm2.b1_a)=0 v(xcore.xpm2.b2_a)=0 v(xcore.xpm2.b3_a)=0
.ic v(xcore.xpm2.t1_b)=0 v(xcore.xpm2.t2_b)=0 v(xcore.xpm2.t3_b)=0 v(xcore.xpm2.b1_b)=0 v(xcore.xpm2.b2_b)=0 v(xcore.xpm2.b3_b)=0
.ic v(xcore.xpm2.charge_gate_a)=0 v(xcore.xpm2.stack1_gate_a)=0 v(xcore.xpm2.stack2_gate_a)=0 v(xcore.xpm2.charge_gate_b)=0 v(xcore.xpm2.stack1_gate_b)=0 v(xcore.xpm2.stack2_gate_b)=0
.ic v(xcore.xpm3.t1_a)=0 v(xcore.xpm3.t2_a)=0 v(xcore.xpm3.t3_a)=0 v(xcore.xpm3.b1_a)=0 v(xcore.xpm3.b2_a)=0 v(xcore.xpm3.b3_a)=0
.ic v(xcore.xpm3.t1_b)=0 v(xcore.xpm3.t2_b)=0 v(xcore.xpm3.t3_b)=0 v(xcore.xpm3.b1_b)=0 v(xcore.xpm3.b2_b)=0 v(xcore.xpm3.b3_b)=0
.ic v(xcore.xpm3.charge_gate_a)=0 v(xcore.xpm3.stack1_gate_a)=0 v(xcore.xpm3.stack2_gate_a)=0 v(xcore.xpm3.charge_gate_b)=0 v(xcore.xpm3.stack1_gate_b)=0 v(xcore.xpm3.stack2_gate_b)=0

* preset levels, checked by meas/warmstart.py
bstart nstart 0 v = 4.4
bzero  nzero  0 v = 0

.tran 5n 5u

.control
save v(out) v(nstart) v(nzero) v(xcore.xpm0.t3_a) v(xcore.xpm3.charge_gate_b)
run
meas tran vlow min v(out)
meas tran vend find v(out) at=5u
echo "restart_min_v = $&vlow"
echo "vout_v = $&vend"
wrdata start.wave v(out) v(nstart) v(xcore.xpm0.t3_a) v(nzero) v(xcore.xpm3.charge_gate_b) v(nzero)
wrdata restart.wave v(out)
.endc
.end
