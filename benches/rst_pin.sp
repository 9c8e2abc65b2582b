* rst_pin.sp  rst_n pull-down, buffer and pin load at power-up
*----------------------------------------------------------------------
.include $ROOT/ip/rst_pulldown.spice

.param tramp    = 1u
.param tdrive   = 4u
.param trelease = 24u
.param tstop    = 74u

* pin load of the datasheet: routing capacitance and leakage of an open pin
.param cvss  = 200f
.param cvdd  = 50f
.param ileak = 5n

*----------------------------------------------------------------------
* supply
*----------------------------------------------------------------------
vsup vsrc 0 pwl(0 0 {tramp} {vdd})
rsup vsrc vdd 2

*----------------------------------------------------------------------
* open pin
*----------------------------------------------------------------------
* The leakage flows from vdd and fades within 0.1 V of it, as that of an
* off driver would, so it can never lift a pin above the supply.
xpd_open  rst_open 0 rst_pulldown
xbuf_open rst_open 0 0 vdd vdd rst_open_b sky130_fd_sc_hd__buf_1
cvss_open rst_open 0   {cvss}
cvdd_open rst_open vdd {cvdd}
bleak_open vdd rst_open i = {ileak}*min(1, max(0, v(vdd, rst_open))/0.1)

*----------------------------------------------------------------------
* released pin
*----------------------------------------------------------------------
* A kit tristate buffer drives the pin high from tdrive and lets go of it
* at trelease; vmeas takes the current that the pull-down draws from it.
vte   nte_src 0 pwl(0 0 {tramp} {vdd} {tdrive} {vdd} {tdrive+2n} 0
+                   {trelease} 0 {trelease+2n} {vdd})
rte   nte_src nte 2k
xdrv  vdd nte 0 0 vdd vdd ndrv sky130_fd_sc_hd__ebufn_1
vmeas ndrv rst_held 0

xpd_held  rst_held 0 rst_pulldown
xbuf_held rst_held 0 0 vdd vdd rst_held_b sky130_fd_sc_hd__buf_1
cvss_held rst_held 0   {cvss}
cvdd_held rst_held vdd {cvdd}
bleak_held vdd rst_held i = {ileak}*min(1, max(0, v(vdd, rst_held))/0.1)

*----------------------------------------------------------------------
* buffer threshold
*----------------------------------------------------------------------
* A spare buffer on its own supply has its input tied to the output of
* its first stage (the kit cell's inner node a_27_47#), so in DC that
* stage sits at its switching threshold. Both stages of buf_1 have the
* same ratio, so this is the buffer's threshold. The spare is unpowered
* in the transient.
vrep_vdd nrep_vdd 0 0
vrep_tie nrep_in xrep.a_27_47# 0
xrep nrep_in 0 0 nrep_vdd nrep_vdd nrep_out sky130_fd_sc_hd__buf_1

* temperature, xhigh_po sheet resistance, and the run's timing
btemp    ntemp    0 v = temper
bsheet   nsheet   0 v = {sw_sky130_fd_pr__res_xhigh_po_rs}
bramp    nramp    0 v = {tramp}
bdrive   ndrive   0 v = {tdrive}
brelease nrelease 0 v = {trelease}

.tran 10n {tstop} uic

.control
save v(nrep_in) v(vdd) v(rst_open) v(rst_open_b) v(rst_held)
+ i(vmeas) v(ntemp) v(nsheet) v(nramp) v(ndrive) v(nrelease)
dc vrep_vdd 0.05 1.7 25m
wrdata threshold.wave v(nrep_in)
run
wrdata rst_pin.wave v(vdd) v(rst_open) v(rst_open_b) v(rst_held)
+ i(vmeas) v(ntemp) v(nsheet) v(nramp) v(ndrive) v(nrelease)
.endc
.end
