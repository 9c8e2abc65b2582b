* startup.sp  start-up from 0 V into 200 pF with no load
*----------------------------------------------------------------------
.include $ROOT/benches/core_harness.inc
.param tramp = 1u

cload out 0 200p
bset nset 0 v = {3.8 + 0.1*code}

.tran 5n 20u uic

.control
save v(out) v(nset)
run
let v90 = 0.9*v(nset)[0]
meas tran t90 when v(out)=$&v90 rise=1
let t90_us = 1e6*t90
echo "t90_us = $&t90_us"
.endc
.end
