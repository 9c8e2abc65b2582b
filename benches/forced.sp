* forced.sp  load at 4.4 V with the loop forced on
*----------------------------------------------------------------------
.include $ROOT/benches/sensed_core.inc
.include $ROOT/benches/core_harness.inc
.include $ROOT/benches/stress_saves.inc
.include $ROOT/benches/warm_start.inc
.param force_lvl = 1
.param vout0     = 4.4

* out held at 4.4 V, the source sinks the load current
vhold hold 0 4.4
rhold out hold 10
cload out 0 200p

.tran 5n 5u

.control
save v(out) i(vhold) i(v.xcore.vsense0) i(v.xcore.vsense1) i(v.xcore.vsense2) i(v.xcore.vsense3)
run
set filetype = ascii
write stress.raw

* meas/pairs.py opens the window once the module pairs agree
wrdata pairs.wave v(out) i(vhold) i(v.xcore.vsense0) i(v.xcore.vsense1) i(v.xcore.vsense2) i(v.xcore.vsense3)

wrdata start.wave v(out) v(nstack) v(xcore.xpm0.t3_a) v(nstack) v(xcore.xpm1.t2_a) v(nmiddle)
+ v(xcore.xpm2.t1_a) v(ncharge) v(xcore.xpm3.t3_b) v(nstack) v(xcore.ck0) v(nzero) v(xcore.ck2) v(ncharge)
.endc
.end
