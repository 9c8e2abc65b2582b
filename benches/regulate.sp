* regulate.sp  regulated output, ripple and efficiency at 20 uA
*----------------------------------------------------------------------
.include $ROOT/benches/core_harness.inc
.include $ROOT/benches/clkgen_start.inc

* load, 2 nF and 20 uA
.param iload = 20u
cload out 0 2n
iload out 0 {iload}

* setting, temperature, xhigh_po sheet resistance and load as probe nodes
bset   nset   0 v = {3.8 + 0.1*code}
btemp  ntemp  0 v = temper
bsheet nsheet 0 v = {sw_sky130_fd_pr__res_xhigh_po_rs}
bload  nload  0 v = {iload}

* starts near regulation from an operating point with out held
.ic v(out)={3.8 + 0.1*code}
.tran 5n 30u

* meas/bursts.py takes the figures over whole burst cycles, from the first
* burst start after 8 us to the last one, and puts back the tc of
* res_xhigh_po that ngspice drops
.control
save v(out) v(xcore.pump_on) v(vdd) i(vsup) @r.xcore.xdiv.xrt1.rend1[i]
+ v(nset) v(ntemp) v(nsheet) v(nload)
run
wrdata regulate.wave v(out) v(xcore.pump_on) v(vdd) i(vsup)
+ @r.xcore.xdiv.xrt1.rend1[i] v(nset) v(ntemp) v(nsheet) v(nload)
.endc
.end
