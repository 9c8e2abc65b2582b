* restart.sp  restart with out charged and the pumps discharged
*----------------------------------------------------------------------
.include $ROOT/benches/core_harness.inc
.include $ROOT/benches/clkgen_start.inc
.param vstart = 0

* Every bucket and driver node starts at 0 V, as after a long pause in
* which leakage has emptied them, while out still holds 4.4 V.
cload out 0 2n

.ic v(out)=4.4
* the divider has long settled during the pause
.ic v(xcore.xdiv.st1)=3.416 v(xcore.xdiv.st2)=2.431 v(xcore.xdiv.st3)=1.448
.ic v(xcore.xdiv.n0)=0.4632 v(xcore.xdiv.n3)=0.4293 v(xcore.xdiv.n7)=0.3911
.ic v(xcore.xdiv.m67)=0.3911 v(xcore.xdiv.mhi)=0.3911 v(xcore.tap)=0.3911
.ic v(xcore.xdiv.nm)=0.3667

* preset levels, checked by meas/warmstart.py
bstart nstart 0 v = 4.4
bzero  nzero  0 v = 0

.tran 5n 15u uic

.control
save v(out) v(nstart) v(nzero) v(xcore.xpm0.t3_a) v(xcore.xpm3.b1_b)
run
meas tran vlow min v(out)
meas tran vend find v(out) at=15u
echo "restart_min_v = $&vlow"
echo "vout_v = $&vend"
wrdata start.wave v(out) v(nstart) v(xcore.xpm0.t3_a) v(nzero) v(xcore.xpm3.b1_b) v(nzero)
.endc
.end
