* startup.sp  power-up from 0 V into 200 pF, no load, rst_n open
*----------------------------------------------------------------------
.include $ROOT/ip/boost_core.spice
.include $ROOT/ip/boost_top.spice

.param code  = 7
.param fclk  = 8meg
.param tramp = 1u
.param sel0_lvl = {code - 2*floor(code/2)}
.param sel1_lvl = {floor(code/2) - 2*floor(code/4)}
.param sel2_lvl = {floor(code/4)}

* rst_n load of the datasheet: routing capacitance and leakage of an open pin
.param cvss  = 200f
.param cvdd  = 50f
.param ileak = 5n

*----------------------------------------------------------------------
* supply, clock and reference
*----------------------------------------------------------------------
vsup vsrc 0 pwl(0 0 {tramp} {vdd})
rsup vsrc vdd 2

vclk  cksrc   0 pulse(0 {vdd} {0.25/fclk} 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk  cksrc   clk 200
vrefs vrefsrc 0 {vref}
rref  vrefsrc vref 10k

*----------------------------------------------------------------------
* static pins
*----------------------------------------------------------------------
* The setting comes from drivers on the same supply, so it ramps with
* vdd. The tester pins are held low.
vsel0 nsel0 0 pwl(0 0 {tramp} {sel0_lvl*vdd})
vsel1 nsel1 0 pwl(0 0 {tramp} {sel1_lvl*vdd})
vsel2 nsel2 0 pwl(0 0 {tramp} {sel2_lvl*vdd})
rsel0 nsel0 sel0 2k
rsel1 nsel1 sel1 2k
rsel2 nsel2 sel2 2k

vtm   ntm   0 0
rtclk ntm   tm_clk 2k
rten  ntm   tm_en  2k
rtsdi ntm   tm_sdi 2k

*----------------------------------------------------------------------
* open rst_n
*----------------------------------------------------------------------
* The leakage flows from vdd and fades within 0.1 V of it.
cvss_rst rst_n 0   {cvss}
cvdd_rst rst_n vdd {cvdd}
bleak    vdd rst_n i = {ileak}*min(1, max(0, v(vdd, rst_n))/0.1)

*----------------------------------------------------------------------
* the IP
*----------------------------------------------------------------------
xtop vdd 0 clk vref sel0 sel1 sel2 rst_n tm_clk tm_en tm_sdi mon out boost_top

cload out 0 200p
rmon  mon 0 1g
cmon  mon 0 10p

*----------------------------------------------------------------------
* buffer threshold
*----------------------------------------------------------------------
* A spare buffer has its input tied to the output of its first stage
* (the kit cell's inner node a_27_47#), so that stage sits at its
* switching threshold, which is the buffer's, all through the ramp. The
* co-simulated ctrl runs once per ngspice process, so this deck can make
* no DC sweep of the threshold as the rst_pin bench does.
vrep_tie nrep_in xrep.a_27_47# 0
xrep nrep_in 0 0 vdd vdd nrep_out sky130_fd_sc_hd__buf_1

* 90% of the setting, the level at which out counts as at its setting,
* half the supply, ramp time. The loop regulates within its comparator's
* offset of the setting, so out may never pass the setting itself (4.484 V
* at ff_1v65_105c); 1% covers that offset.
bv90   nv90   0 v = {0.9*(3.8 + 0.1*code)}
breach nreach 0 v = {0.99*(3.8 + 0.1*code)}
bhalf  nhalf  0 v = {0.5*vdd}
bramp  nramp  0 v = {tramp}

* Every node starts at 0 V. tstop only bounds a run that never stops.
.tran 5n 20u uic

.control
* The run ends when the loop first stops the pumps with out at its
* setting. The first stop is debug number 1, so it can be deleted once
* out is there.
stop when v(out) > v(nreach)
save v(out) v(nv90) v(nreach) v(nhalf) v(vdd) v(rst_n) v(xtop.rst_n_b) v(xtop.xcore.pump_on)
+ v(xtop.force) v(xtop.en0) v(xtop.en1) v(xtop.en2) v(xtop.en3) v(xtop.monen) v(xtop.bleed)
+ v(nramp) v(nrep_in)

* XSPICE devices make ngspice cut trtol to 1 for the whole circuit; the
* bridges need no such accuracy.
set xtrtol = 7
run
delete 1
stop when v(xtop.xcore.pump_on) < v(nhalf)
resume

meas tran t90 when v(out)=v(nv90) rise=1
let t90_us = 1e6*t90
echo "t90_us = $&t90_us"
wrdata startup.wave v(vdd) v(rst_n) v(xtop.rst_n_b)
+ v(xtop.force) v(xtop.en0) v(xtop.en1) v(xtop.en2) v(xtop.en3) v(xtop.monen) v(xtop.bleed)
+ v(out) v(nreach) v(xtop.xcore.pump_on) v(nrep_in) v(nramp)
.endc
.end
