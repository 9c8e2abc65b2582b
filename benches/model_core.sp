* model_core.sp  four modules forced on at 30 uA from the model's output
*----------------------------------------------------------------------
.include $ROOT/benches/sensed_core.inc
.include $ROOT/benches/core_harness.inc
.include $ROOT/benches/warm_start.inc

* The model bench sets vout0 to the model's output at this load, so a
* circuit that agrees with the model stays where it starts.
.param force_lvl = 1
.param vout0     = {3.6*vdd}

* load, 200 pF and 30 uA
.param iload = 30u
cload out 0 200p
iload out 0 {iload}

* trtol = 1, because at the default a 5 ns step over a module's stack
* release moved up to 0.4 pC a transfer and upset clkgen's counter at
* ff_1v65_m40c, so the module pairs parted by up to 12%.
.tran 5n 2.5u
.options trtol = 1

.control
save v(out) i(vsup) i(v.xcore.vsense0) i(v.xcore.vsense1) i(v.xcore.vsense2) i(v.xcore.vsense3)
run

* The model bench opens its window once the module pairs agree.
wrdata core.wave v(out) i(vsup) i(v.xcore.vsense0) i(v.xcore.vsense1) i(v.xcore.vsense2) i(v.xcore.vsense3)
wrdata start.wave v(out) v(nstack) v(xcore.xpm0.t3_a) v(nstack) v(xcore.xpm1.t2_a) v(nmiddle)
+ v(xcore.xpm2.t1_a) v(ncharge) v(xcore.xpm3.t3_b) v(nstack) v(xcore.ck0) v(nzero) v(xcore.ck2) v(ncharge)
.endc
.end
