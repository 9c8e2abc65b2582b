* module.sp  one pump module, load at 4.4 V
*----------------------------------------------------------------------

* supply through the cell's source impedance
vsup vsrc 0 {vdd}
rsup vsrc vdd 2

* 2 MHz module clock through a clkgen-sized output inverter
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclk clksrc ck_in 200
xdrvn ckb ck_in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdrvp ckb ck_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xoutn ck ckb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoutp ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

xdut vdd 0 ck out pump_module

* out held at 4.4 V, the source sinks the load current
vhold hold 0 4.4
rhold out hold 10
cload out 0 50p

*----------------------------------------------------------------------
* warm start
*----------------------------------------------------------------------
* ck starts low, so half a has just stacked into out and half b sits
* charged. Only the module's own nets are set, because they keep their
* names in the extracted netlist.
.param vout0 = 4.4
.param vstep = {(vout0 - vdd)/3}
.ic v(out)={vout0}
.ic v(xdut.b1_a)={vdd}  v(xdut.t1_a)={vdd+vstep}    v(xdut.b2_a)={vdd+vstep}
.ic v(xdut.t2_a)={vdd+2*vstep}  v(xdut.b3_a)={vdd+2*vstep}  v(xdut.t3_a)={vout0}
.ic v(xdut.b1_b)=0  v(xdut.b2_b)=0  v(xdut.b3_b)=0
.ic v(xdut.t1_b)={vdd}  v(xdut.t2_b)={vdd}  v(xdut.t3_b)={vdd}
.ic v(xdut.well_a)={vout0}  v(xdut.well_b)={vout0}

bstack  nstack  0 v = {vout0}
bcharge ncharge 0 v = {vdd}

.tran 5n 8u

.control
save v(out) i(vhold) v(nstack) v(ncharge) v(xdut.t3_a) v(xdut.t2_b)
run

* twelve whole module periods after four from the warm start
meas tran iavg avg i(vhold) from=2u to=8u
let load_ua = 1e6*iavg
echo "load_ua = $&load_ua"
wrdata start.wave v(xdut.t3_a) v(nstack) v(xdut.t2_b) v(ncharge)
.endc
.end
