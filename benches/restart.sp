* restart.sp  restart with out charged and the pumps discharged
*----------------------------------------------------------------------
.include $ROOT/benches/core_harness.inc
.include $ROOT/benches/clkgen_start.inc

* Every bucket and driver node starts at 0 V, as after a long pause in
* which leakage has emptied them, while out still holds 4.4 V.
cload out 0 2n

.ic v(out)=4.4
.tran 5n 15u uic

.control
save v(out)
run
meas tran vmin_v min v(out)
meas tran vout_v find v(out) at=15u
echo "restart_min_v = $&vmin_v"
echo "vout_v = $&vout_v"
.endc
.end
