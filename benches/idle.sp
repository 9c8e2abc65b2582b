* idle.sp  supply current while regulated with no load
*----------------------------------------------------------------------
.include $ROOT/ip/boost_core.spice
.include $ROOT/benches/core_harness.inc
.include $ROOT/benches/warm_start.inc

cload out 0 200p

* The run opens with a burst from below the setting and then holds about
* 8.5 us of the pause. meas/bursts.py takes the rest of the pause from out's
* slope and checks that it and the pause current are constant.
.tran 5n 9u

.control
save v(out) v(xcore.pump_on) v(vdd) i(vsup)
run
wrdata idle.wave v(out) v(xcore.pump_on) v(vdd) i(vsup)
wrdata start.wave v(out) v(nstack) v(xcore.xpm0.t3_a) v(nstack) v(xcore.xpm1.t2_a) v(nmiddle)
+ v(xcore.xpm2.t1_a) v(ncharge) v(xcore.xpm3.t3_b) v(nstack) v(xcore.ck0) v(nzero) v(xcore.ck2) v(ncharge)
.endc
.end
