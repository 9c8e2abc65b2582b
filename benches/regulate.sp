* regulate.sp  regulated output, ripple and efficiency at 20 uA
*----------------------------------------------------------------------
.include $ROOT/ip/boost_core.spice
.include $ROOT/benches/core_harness.inc
.include $ROOT/benches/stress_saves.inc
.include $ROOT/benches/warm_start.inc

* The run starts in a pause, out 5 mV above the setting and the comparator
* off, so that the first burst is the loop's own. The divider forgets a
* burst within one pause, and the tap's lag behind the falling out builds
* up within about 2 us of it. The static lower threshold lies about 6 mV
* below the setting at tt_1v55_27c, and 5 mV below it the comparator
* turned on at once. A mismatch sample whose lower threshold lies above
* the start still does; its opening burst is not counted.
.param vout0    = {3.805 + 0.1*code}
.param pump_on0 = 0

* load, 2 nF and 20 uA
.param iload = 20u
cload out 0 2n
iload out 0 {iload}

* setting, temperature, xhigh_po sheet resistance, load and cycles
bset   nset   0 v = {3.8 + 0.1*code}
btemp  ntemp  0 v = temper
bsheet nsheet 0 v = {sw_sky130_fd_pr__res_xhigh_po_rs}
bload  nload  0 v = {iload}
bcycle ncycle 0 v = {cycles}

*----------------------------------------------------------------------
* burst counter
*----------------------------------------------------------------------
* Toggle flops count the rises of pump_on, and the run stops 0.6 us after
* the third burst start of the loop, so that it holds that burst's trough;
* meas/bursts.py measures the two whole cycles between the last three.
* The other codes need only the mean of codes_tt, so their runs stop on
* the second burst start and give one whole cycle. A burst still on at
* 400 ns is an opening one, and the run counts one rise more. ngspice's
* resume after a stop upsets clkgen's flops, so the run stops once.
.param cycles = {min(1 + floor(code/7), 2)}
vone    none   0 1
vprobe  nprobe 0 pwl(0 0 399n 0 400n 1)
aone    [none]          [one]   counter_in
atwo    [ncycle]        [two]   counter_cycles
aprobe  [nprobe]        [probe] counter_in
apump   [xcore.pump_on] [pump]  counter_pump
aopen   pump probe null null opened opened_b counter_flop
abit0   one pump   null null bit0 bit0_b counter_bit
abit1   one bit0_b null null bit1 bit1_b counter_bit
abit2   one bit1_b null null bit2 bit2_b counter_bit
athree  [bit0 bit1 opened_b two]    three  counter_and
afour   [bit2 opened two]           four   counter_and
asecond [bit0_b bit1 opened_b ~two] second counter_and
athird  [bit0 bit1 opened ~two]     third  counter_and
adone   [three four second third]   done   counter_or
aout    [done] [ndone] counter_out
.model counter_in     adc_bridge(in_low = 0.3 in_high = 0.7)
.model counter_cycles adc_bridge(in_low = 1.3 in_high = 1.7)
.model counter_pump   adc_bridge(in_low = {0.1*vdd} in_high = {0.9*vdd})
.model counter_flop   d_dff(ic = 0)
.model counter_bit    d_tff(ic = 0)
.model counter_and    d_and
.model counter_or     d_or(rise_delay = 600n)
.model counter_out    dac_bridge(out_low = 0 out_high = 1)

* tstop only bounds a run that never reaches its third burst
.tran 5n 40u

* Any XSPICE device makes ngspice cut trtol to 1 for the whole circuit,
* which doubled this run's timepoints. The counter needs no such accuracy,
* so the run keeps the default of 7 that the other core benches use
* (xtrtol below). xmu = 0.4 damps the trapezoidal ringing that a 1 ns
* pump_on edge crossed in one step leaves behind.
.options xmu = 0.4

.control
save v(out) v(xcore.pump_on) v(vdd) i(vsup) @r.xcore.xdiv.xrt1.rend1[i]
+ v(nset) v(ntemp) v(nsheet) v(nload) v(ncycle) v(ndone)
set xtrtol = 7
stop when v(ndone) > 0.5
run
set filetype = ascii
write stress.raw
wrdata regulate.wave v(out) v(xcore.pump_on) v(vdd) i(vsup)
+ @r.xcore.xdiv.xrt1.rend1[i] v(nset) v(ntemp) v(nsheet) v(nload) v(ncycle)
wrdata start.wave v(out) v(nstack) v(xcore.xpm0.t3_a) v(nstack) v(xcore.xpm1.t2_a) v(nmiddle)
+ v(xcore.xpm2.t1_a) v(ncharge) v(xcore.xpm3.t3_b) v(nstack) v(xcore.ck0) v(nzero) v(xcore.ck2) v(ncharge)
.endc
.end
