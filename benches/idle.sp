* idle.sp  supply current while regulated with no load
*----------------------------------------------------------------------
.include $ROOT/benches/core_harness.inc
.include $ROOT/benches/warm_start.inc

* out starts just above the lower threshold, so the burst comes within
* about 2 us
.param vout0 = {3.79 + 0.1*code}
cload out 0 200p
bhalf nhalf 0 v = {vdd/2}

* The run stops 8 us after the burst ends. meas/bursts.py takes the rest
* of the pause from out's slope and checks that it and the current are
* constant. tstop only bounds a run that never bursts.
.tran 5n 40u

.control
save v(out) v(xcore.pump_on) v(vdd) i(vsup) v(nhalf)

stop when v(xcore.pump_on) > v(nhalf)
run
delete all
stop when v(xcore.pump_on) < v(nhalf)
resume
delete all
let tail = time[length(time)-1] + 8u
stop when time > tail
resume

wrdata idle.wave v(out) v(xcore.pump_on) v(vdd) i(vsup)
wrdata start.wave v(out) v(nstack) v(xcore.xpm0.t3_a) v(nstack) v(xcore.xpm1.t2_a) v(nmiddle)
+ v(xcore.xpm2.t1_a) v(ncharge) v(xcore.xpm3.t3_b) v(nstack) v(xcore.ck0) v(nzero) v(xcore.ck2) v(ncharge)
.endc
.end
