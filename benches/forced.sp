* forced.sp  load at 4.4 V with the loop forced on
*----------------------------------------------------------------------
.include $ROOT/benches/core_harness.inc
.include $ROOT/benches/clkgen_start.inc
.param force_lvl = 1

* out held at 4.4 V, the source sinks the load current
vhold hold 0 4.4
rhold out hold 10
cload out 0 200p

.ic v(out)=4.4
.tran 5n 10u uic

.control
save v(out) i(vhold)
run

* ten whole module periods of 500 ns, after five to fill the buckets
meas tran iavg avg i(vhold) from=5u to=10u
let load_ua = 1e6*iavg
echo "load_ua = $&load_ua"
.endc
.end
