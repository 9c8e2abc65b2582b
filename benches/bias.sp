* bias.sp  bias start-up after a supply ramp
*----------------------------------------------------------------------

* supply ramp through the cell's source impedance
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 10

xdut vdd 0 pbias bias

* mirror load, the comparator tail
xload dl pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmeas dl 0 0

.tran 10n 20u
.control
run
let iload = i(vmeas)
meas tran ifinal avg iload from=18u to=20u
let ihi = 1.1*ifinal
let ilo = 0.9*ifinal
meas tran tlo when iload=ilo cross=last
meas tran thi when iload=ihi cross=last
let settle = max(tlo, thi)
let settle_us = settle*1e6
echo "settle_us = $&settle_us"
print ifinal
.endc
.end
