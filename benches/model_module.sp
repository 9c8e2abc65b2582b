* model_module.sp  one pump module with out held at vhold
*----------------------------------------------------------------------
* The model bench runs this deck once for each hold voltage, and writes
* bucket.inc with the MIM units of the six extracted buckets.
.param vhold = {3.5*vdd}
.param vstep = {max(vhold - vdd, 0)/3}
.param tstop = 2.5u

* supply through the cell's source impedance
vsup vsrc 0 {vdd}
rsup vsrc vdd 2

* 2 MHz module clock through a clkgen-sized output inverter, on its own
* rail so that vsup feeds the module alone
vdrv  vddrv  0 {vdd}
vclk  clksrc 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclk  clksrc ck_in 200
xdrvn ckb ck_in 0     0     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdrvp ckb ck_in vddrv vddrv sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xoutn ck  ckb   0     0     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoutp ck  ckb   vddrv vddrv sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

xdut vdd 0 ck out pump_module

* out held, the source takes the module's current
vhold hold 0 {vhold}
rhold out hold 10
cload out 0 50p

*----------------------------------------------------------------------
* warm start
*----------------------------------------------------------------------
* ck starts low, so half a has just stacked into out and half b sits
* charged. Below vdd the buckets start at vdd and their bottom plates at
* 0 V. Only the module's own nets are set, because they keep their names
* in the extracted netlist.
.ic v(out)={vhold}
.ic v(xdut.b1_a)={vdd}  v(xdut.t1_a)={vdd+vstep}    v(xdut.b2_a)={vdd+vstep}
.ic v(xdut.t2_a)={vdd+2*vstep}  v(xdut.b3_a)={vdd+2*vstep}  v(xdut.t3_a)={vdd+3*vstep}
.ic v(xdut.b1_b)=0  v(xdut.b2_b)=0  v(xdut.b3_b)=0
.ic v(xdut.t1_b)={vdd}  v(xdut.t2_b)={vdd}  v(xdut.t3_b)={vdd}
.ic v(xdut.well_a)={max(vhold, vdd)}  v(xdut.well_b)={max(vhold, vdd)}

*----------------------------------------------------------------------
* bucket units on a 1 V/us ramp
*----------------------------------------------------------------------
* bucket.inc puts each bucket's units on its own 0 V source below vramp.
vramp ramp 0 pwl(0 0 2u 2)
.include bucket.inc

* trtol = 1, as in the core run, because at the default a 5 ns step over
* the stack release moves charge between out and the module and the fit
* would not share the core run's numerics.
.tran 5n {tstop}
.options trtol = 1

.control
save i(vhold) i(vsup)
save i(vbucket_1a) i(vbucket_1b) i(vbucket_2a) i(vbucket_2b) i(vbucket_3a) i(vbucket_3b)
run

* The model bench averages over the second and last two fifths of the
* run, each of whole module periods.
wrdata module.wave i(vhold) i(vsup)
+ i(vbucket_1a) i(vbucket_1b) i(vbucket_2a) i(vbucket_2b) i(vbucket_3a) i(vbucket_3b)
.endc
.end
