* restart.sp  restart with out charged and the pumps discharged
*----------------------------------------------------------------------
.include $ROOT/ip/boost_core.spice
.include $ROOT/benches/core_harness.inc
.include $ROOT/benches/stress_saves.inc
.include $ROOT/benches/clkgen_start.inc

* A restart after a long pause begins where the comparator turns on: out
* has drooped to the lower threshold of the 4.5 V code, and leakage has
* emptied every bucket and driver output to 0 V. The operating point
* settles the divider, the wells and the logic around them. That preset
* puts p+ regions above discharged wells (out on the rectifiers into the
* empty t3 nodes, driver outputs against their rails), which their own
* junctions clear before the first clock edge at 31 ns, so the stress
* figures are taken from 30 ns on.
*
* The lower threshold is the comparator's static lower threshold at the
* tap over the code-7 tap ratio of 0.4/4.5, with the thresholds of the
* comparator_block bench's static pass at each corner (tap 398.66,
* 398.68, 398.30, 398.91 and 397.99 mV at tt_1v55_27c, ss_1v45_m40c,
* ss_1v45_105c, ff_1v65_m40c and ff_1v65_105c) and the divider_block
* bench's code-7 ratio, within 0.03% of 0.4/4.5. A slow droop after a
* long pause crosses it with no overdrive to speak of. The corners share
* a supply in pairs, so the table is keyed on vdd and temperature, and a
* source that fades out within the first nanosecond holds out at it for
* the operating point.
cload out 0 2n
.param cold = {vdd < 1.5 ? 4.4851 : (vdd > 1.6 ? 4.4877 : 4.4849)}
.param hot  = {vdd < 1.5 ? 4.4808 : (vdd > 1.6 ? 4.4773 : 4.4849)}
bstart nstart 0 v = temper < 30 ? {cold} : {hot}
bhold  out    0 i = (v(out) - v(nstart))*1e3*max(0, 1 - time/1n)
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
bzero  nzero  0 v = 0

.tran 5n 5u

.control
save v(out) v(nstart) v(nzero) v(xcore.xpm0.t3_a) v(xcore.xpm3.charge_gate_b)
run
set filetype = ascii
write stress.raw
meas tran vlow min v(out)
meas tran vend find v(out) at=5u
echo "restart_min_v = $&vlow"
echo "vout_v = $&vend"
wrdata start.wave v(out) v(nstart) v(xcore.xpm0.t3_a) v(nzero) v(xcore.xpm3.charge_gate_b) v(nzero)
wrdata restart.wave v(out)
.endc
.end
