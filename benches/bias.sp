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

* designed band of the reference
.param imin = 100n
.param imax = 400n

* settle_us counts from the start of the ramp, and ramp_settle_us from its
* end, for runs with a slow ramp. A current outside the designed band
* counts as unsettled, so a reference that never starts ends the count at
* tstop instead of settling at once.
bstop nstop 0 v = {tstop}
bramp nramp 0 v = {tramp}
bmin  nmin  0 v = {imin}
bmax  nmax  0 v = {imax}
.tran 10n {tstop}
.control
run
let iload = i(vmeas)
let tend = v(nstop)[0]
let tlast = tend - 2u
meas tran ifinal avg iload from=tlast to=tend
let outside = (abs(iload - ifinal) gt 0.1*ifinal) or (iload lt v(nmin)[0]) or (iload gt v(nmax)[0])
let settle = vecmax(time*outside)
let settle_us = settle*1e6
let ramp_settle_us = (settle - v(nramp)[0])*1e6
let ifinal_na = ifinal*1e9
echo "settle_us = $&settle_us"
echo "ramp_settle_us = $&ramp_settle_us"
echo "ifinal_na = $&ifinal_na"
.endc
.end
