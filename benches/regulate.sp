* regulate.sp  regulated output, ripple and efficiency at 20 uA
*----------------------------------------------------------------------
.include $ROOT/benches/core_harness.inc
.include $ROOT/benches/warm_start.inc

* load, 2 nF and 20 uA
.param iload = 20u
cload out 0 2n
iload out 0 {iload}

* setting, temperature, xhigh_po sheet resistance, load and half supply
bset   nset   0 v = {3.8 + 0.1*code}
btemp  ntemp  0 v = temper
bsheet nsheet 0 v = {sw_sky130_fd_pr__res_xhigh_po_rs}
bload  nload  0 v = {iload}
bhalf  nhalf  0 v = {vdd/2}

* The run stops 0.5 us after the third burst start, so its end depends on
* the sample's thresholds. tstop only bounds a run that never bursts.
.tran 5n 40u

.control
save v(out) v(xcore.pump_on) v(vdd) i(vsup) @r.xcore.xdiv.xrt1.rend1[i]
+ v(nset) v(ntemp) v(nsheet) v(nload) v(nhalf)

* three burst starts; a rise within 1 us of a fall is chatter of the
* same burst and is not counted
stop when v(xcore.pump_on) > v(nhalf)
run
let starts = 1
let guard = 0
while guard < 12
  if starts >= 3
    break
  end
  delete all
  stop when v(xcore.pump_on) < v(nhalf)
  resume
  delete all
  let quiet = time[length(time)-1] + 1u
  stop when time > quiet
  resume
  let level = v(xcore.pump_on)[length(time)-1] - v(nhalf)[length(time)-1]
  if level < 0
    delete all
    stop when v(xcore.pump_on) > v(nhalf)
    resume
    let starts = starts + 1
  end
  let guard = guard + 1
end
delete all
let tail = time[length(time)-1] + 0.5u
stop when time > tail
resume

wrdata regulate.wave v(out) v(xcore.pump_on) v(vdd) i(vsup)
+ @r.xcore.xdiv.xrt1.rend1[i] v(nset) v(ntemp) v(nsheet) v(nload)
wrdata start.wave v(out) v(nstack) v(xcore.xpm0.t3_a) v(nstack) v(xcore.xpm1.t2_a) v(nmiddle)
+ v(xcore.xpm2.t1_a) v(ncharge) v(xcore.xpm3.t3_b) v(nstack) v(xcore.ck0) v(nzero) v(xcore.ck2) v(ncharge)
.endc
.end
