* idle.sp  supply current while regulated with no load
*----------------------------------------------------------------------
.include $ROOT/benches/core_harness.inc
.include $ROOT/benches/clkgen_start.inc

cload out 0 200p

* out starts at its setting with the pumps idle, so the first burst starts
* once out has drooped to the lower threshold; meas/bursts.py averages the
* supply current from that burst start to the next
.ic v(out)={3.8 + 0.1*code}
.tran 5n 300u

.control
save v(out) v(xcore.pump_on) v(vdd) i(vsup)
run
wrdata idle.wave v(out) v(xcore.pump_on) v(vdd) i(vsup)
.endc
.end
