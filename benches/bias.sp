* bias.sp  bias start-up after a supply ramp
*----------------------------------------------------------------------
.param tramp = 1u
.param tstop = {tramp + 19u}

* supply ramp through the cell's source impedance
vsup vsrc 0 pwl(0 0 {tramp} {vdd})
rsup vsrc vdd 10

xdut vdd 0 pbias bias

* mirror load, the comparator tail
xload dl pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmeas dl 0 0

* settle_us counts from the start of the ramp, and ramp_settle_us from its
* end, for runs with a slow ramp
bstop nstop 0 v = {tstop}
bramp nramp 0 v = {tramp}
.tran 10n {tstop}
.control
run
let iload = i(vmeas)
let tend = v(nstop)[0]
let tlast = tend - 2u
meas tran ifinal avg iload from=tlast to=tend
let outside = abs(iload - ifinal) gt 0.1*ifinal
let settle = vecmax(time*outside)
let settle_us = settle*1e6
let ramp_settle_us = (settle - v(nramp)[0])*1e6
echo "settle_us = $&settle_us"
echo "ramp_settle_us = $&ramp_settle_us"
print ifinal
.endc
.end
