* model_core.sp  four modules forced on at 30 uA from the model's output
*----------------------------------------------------------------------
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

.tran 5n 3u

.control
save v(out) i(vsup)
run

* The model bench averages over the four whole module periods after
* two from the warm start.
wrdata core.wave v(out) i(vsup)
wrdata start.wave v(out) v(nstack) v(xcore.xpm0.t3_a) v(nstack) v(xcore.xpm1.t2_a) v(nmiddle)
+ v(xcore.xpm2.t1_a) v(ncharge) v(xcore.xpm3.t3_b) v(nstack) v(xcore.ck0) v(nzero) v(xcore.ck2) v(ncharge)
.endc
.end
