* module_charge.sp  one pump module held near no load, charge per switch
*----------------------------------------------------------------------
* meas/module_charge.py writes the module with a 0 V sense source on
* every MOS terminal of a pumped net and the saves, and sets vhold,
* tstart and tstop after this deck.
.param vhold  = {3.9*vdd}
.param vstep  = {max(vhold - vdd, 0)/3}
.param tstart = 4u
.param tstop  = 6u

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
* As in the model bench's module deck: half a has just stacked into out
* and half b sits charged. The run is written out only from tstart, after
* eight whole periods, so the window holds no part of this start.
.ic v(out)={vhold}
.ic v(xdut.b1_a)={vdd}  v(xdut.t1_a)={vdd+vstep}    v(xdut.b2_a)={vdd+vstep}
.ic v(xdut.t2_a)={vdd+2*vstep}  v(xdut.b3_a)={vdd+2*vstep}  v(xdut.t3_a)={vdd+3*vstep}
.ic v(xdut.b1_b)=0  v(xdut.b2_b)=0  v(xdut.b3_b)=0
.ic v(xdut.t1_b)={vdd}  v(xdut.t2_b)={vdd}  v(xdut.t3_b)={vdd}
.ic v(xdut.well_a)={max(vhold, vdd)}  v(xdut.well_b)={max(vhold, vdd)}

.include charge_saves.inc

.tran 1n {tstop} {tstart}

.control
run
set filetype = ascii
write module_charge.raw
.endc
.end
