* idle.sp  supply current while regulated with no load
*----------------------------------------------------------------------
.include $ROOT/benches/core_harness.inc
.include $ROOT/benches/clkgen_start.inc

cload out 0 200p

* A burst has just ended, so the first burst start comes once out has
* drooped to the lower threshold; the run then covers one whole cycle.
.ic v(out)={3.8 + 0.1*code}
.tran 5n 300u

.control
save v(out) v(xcore.pump_on) v(vdd) i(vsup)
run
let vhalf = 0.5*v(vdd)[length(v(vdd)) - 1]
meas tran tfirst when v(xcore.pump_on)=$&vhalf rise=1
meas tran tnext when v(xcore.pump_on)=$&vhalf rise=2
if tnext > tfirst
  meas tran isup avg i(vsup) from=$&tfirst to=$&tnext
  let supply_ua = -1e6*isup
  echo "supply_ua = $&supply_ua"
else
  echo "idle: no whole burst cycle within the run"
end
.endc
.end
