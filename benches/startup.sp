* startup.sp  start-up from 0 V into 200 pF with no load
*----------------------------------------------------------------------
.include $ROOT/benches/core_harness.inc
.param vstart = 0
.param tramp  = 1u

cload out 0 200p
bset nset 0 v = {3.8 + 0.1*code}
bv90 nv90 0 v = {0.9*(3.8 + 0.1*code)}

* Every node starts at 0 V. The run stops once out passes 90% of the
* setting; tstop only bounds a run that never gets there.
.tran 5n 20u uic

.control
save v(out) v(nv90)
stop when v(out) > v(nv90)
run
meas tran t90 when v(out)=v(nv90) rise=1
let t90_us = 1e6*t90
echo "t90_us = $&t90_us"
.endc
.end
