* regulate.sp  regulated output, ripple and efficiency at 20 uA
*----------------------------------------------------------------------
.include $ROOT/benches/core_harness.inc
.include $ROOT/benches/clkgen_start.inc

* load, 2 nF and 20 uA
cload out 0 2n
iload out 0 20u

* setting, temperature and xhigh_po sheet resistance as probe nodes
bset  nset  0 v = {3.8 + 0.1*code}
btemp ntemp 0 v = temper
bsheet nsheet 0 v = {sw_sky130_fd_pr__res_xhigh_po_rs}

.ic v(out)={3.8 + 0.1*code}
.tran 5n 30u

.control
save v(out) v(xcore.pump_on) v(vdd) i(vsup) v(nset) v(ntemp) v(nsheet)
+ @r.xcore.xdiv.xrt1.rend1[i]
run

* whole ripple cycles, from the first burst start after 8 us to the last
* one, because the first bursts start from empty buckets
let vhalf = 0.5*v(vdd)[length(v(vdd)) - 1]
meas tran tfirst when v(xcore.pump_on)=$&vhalf rise=1 td=8u
meas tran tlast when v(xcore.pump_on)=$&vhalf rise=last
if tlast > tfirst
  meas tran vmean avg v(out) from=$&tfirst to=$&tlast
  meas tran vmax max v(out) from=$&tfirst to=$&tlast
  meas tran vmin min v(out) from=$&tfirst to=$&tlast
  let pin = v(vdd)*(-i(vsup))
  meas tran pinmean avg pin from=$&tfirst to=$&tlast
  let istring = @r.xcore.xdiv.xrt1.rend1[i]
  meas tran istrmean avg istring from=$&tfirst to=$&tlast

  let vset = v(nset)[0]
  let vout_v = vmean
  let code_err_pct = 100*abs(vmean - vset)/vset
  let ripple_mv = 1000*(vmax - vmin)
  let efficiency_pct = 100*vmean*20e-6/pinmean

* ngspice drops the tc of res_xhigh_po, so it is put back here from the
* kit's own tc1, tc2 and tnom for this sheet resistance and temperature
  let dtemp = v(ntemp)[0] - 25
  let tc1 = -1.47e-3 - 5e-7*v(nsheet)[0]
  let tc2 = 2.7e-6
  let divider_ua = 1e6*istrmean/(1 + tc1*dtemp + tc2*dtemp*dtemp)

  echo "vout_v = $&vout_v"
  echo "code_err_pct = $&code_err_pct"
  echo "ripple_mv = $&ripple_mv"
  echo "efficiency_pct = $&efficiency_pct"
  echo "divider_ua = $&divider_ua"
else
  echo "regulate: fewer than two burst starts after 8 us, no whole ripple cycle"
end
.endc
.end
