* testmode.sp  module 0 read through the test mode, no load
*----------------------------------------------------------------------
.include $ROOT/ip/boost_core.spice
.include $ROOT/ip/boost_top.spice

.param code   = 7
.param fclk   = 8meg
.param sel0_lvl = {code - 2*floor(code/2)}
.param sel1_lvl = {floor(code/2) - 2*floor(code/4)}
.param sel2_lvl = {floor(code/4)}

*----------------------------------------------------------------------
* supply, clock and reference
*----------------------------------------------------------------------
vsup vsrc 0 {vdd}
rsup vsrc vdd 2

vclk  cksrc   0 pulse(0 {vdd} {0.25/fclk} 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk  cksrc   clk 200
vrefs vrefsrc 0 {vref}
rref  vrefsrc vref 10k

vsel0 nsel0 0 {sel0_lvl*vdd}
vsel1 nsel1 0 {sel1_lvl*vdd}
vsel2 nsel2 0 {sel2_lvl*vdd}
rsel0 nsel0 sel0 2k
rsel1 nsel1 sel1 2k
rsel2 nsel2 sel2 2k

*----------------------------------------------------------------------
* tester
*----------------------------------------------------------------------
* Frames of eight bits, MSB first, key 0xA: 0xA6 (discharge) and then
* 0xA1 (module 0 alone). tm_sdi moves on the falling edge before the
* rising edge that shifts its bit, and a frame applies on the first rising
* edge with tm_en low. The tester may idle nwait periods between the
* frames, and it stops tm_clk once the second frame has applied.
.param tck    = 100n
.param tfirst = 300n
.param nwait  = 0
.param tread  = 25u
.func  rise(k) {tfirst + k*tck}
.func  fall(k) {tfirst + k*tck - 0.5*tck}
.param tsel   = {rise(17 + nwait)}

vrst nrst 0 pwl(0 0 100n 0 102n {vdd})
vtck ntck 0 pulse(0 {vdd} {tfirst - 1n} 2n 2n {0.5*tck - 2n} {tck} {18 + nwait})
vten nten 0 pwl(0 0
+ {fall(0)-1n} 0      {fall(0)+1n} {vdd}  {fall(8)-1n} {vdd}  {fall(8)+1n} 0
+ {fall(9+nwait)-1n} 0  {fall(9+nwait)+1n} {vdd}  {fall(17+nwait)-1n} {vdd}  {fall(17+nwait)+1n} 0)
vsdi nsdi 0 pwl(0 0
+ {fall(0)-1n} 0      {fall(0)+1n} {vdd}  {fall(1)-1n} {vdd}  {fall(1)+1n} 0
+ {fall(2)-1n} 0      {fall(2)+1n} {vdd}  {fall(3)-1n} {vdd}  {fall(3)+1n} 0
+ {fall(5)-1n} 0      {fall(5)+1n} {vdd}  {fall(7)-1n} {vdd}  {fall(7)+1n} 0
+ {fall(9+nwait)-1n} 0   {fall(9+nwait)+1n} {vdd}   {fall(10+nwait)-1n} {vdd}  {fall(10+nwait)+1n} 0
+ {fall(11+nwait)-1n} 0  {fall(11+nwait)+1n} {vdd}  {fall(12+nwait)-1n} {vdd}  {fall(12+nwait)+1n} 0
+ {fall(16+nwait)-1n} 0  {fall(16+nwait)+1n} {vdd}  {fall(17+nwait)-1n} {vdd}  {fall(17+nwait)+1n} 0)

* tester drivers, 50 Ohm each
rrst nrst rst_n  50
rtck ntck tm_clk 50
rten nten tm_en  50
rsdi nsdi tm_sdi 50

*----------------------------------------------------------------------
* the IP
*----------------------------------------------------------------------
xtop vdd 0 clk vref sel0 sel1 sel2 rst_n tm_clk tm_en tm_sdi mon out boost_top

* At wafer test out has no capacitor of its own, only its pad and the
* probe. The tester's monitor input is 1 GOhm and 10 pF.
cprobe out 0 5p
rmon   mon 0 1g
cmon   mon 0 10p

*----------------------------------------------------------------------
* discharge path of the load board
*----------------------------------------------------------------------
* The stopped modules keep one half stacked on out through its rectifier,
* which adds about 20 pF, so the bleed alone (about 10 uA) would take about
* 10 us to bring out from 6 V below 3 V. The monitor's lag behind that
* excursion would cost more than the run's budget, so the load board pulls
* out down through 20 kOhm in the last tdis of the discharge, and its
* switch is open while module 0 is read.
.param tdis = 400n
vdis  ndis  0 pwl(0 0 {tsel-tdis} 0 {tsel-tdis+2n} 3.3 {tsel-22n} 3.3 {tsel-20n} 0)
rdisg ndis  gdis 1k
xdis  nsink gdis 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
rdis  out   nsink 20k

*----------------------------------------------------------------------
* start
*----------------------------------------------------------------------
* The run starts where the read of another module ends: out at 4 vdd, the
* most that an ideal module gives with no load, and the tester's input at
* a twelfth of it. Every module is stopped with its buckets charged to
* vdd, so the stacked half holds out on t3. ctrl leaves reset in normal
* mode, in which the loop keeps the pumps still because out is above its
* setting, and monen is low, so the tester's input holds its level until
* the first frame applies.
.param vout0 = {4*vdd}
.param vstep = {(vout0 - vdd)/3}
.ic v(out)={vout0} v(mon)={vout0/12} v(xtop.xcore.pump_on)=0

* The divider's upper string nodes and the speed-up capacitor's common
* plate get their share of vout0 as the operating point's first guess,
* because a Newton swing far off them overflows res_xhigh_po's power law.
.nodeset v(xtop.xcore.xdiv.st1)={0.7763*vout0} v(xtop.xcore.xdiv.st2)={0.5526*vout0}
.nodeset v(xtop.xcore.xdiv.st3)={0.3289*vout0} v(xtop.xcore.xdiv.sm)={0.5526*vout0}

* clkgen in a pause: ck0 and ck1 low, ck2 and ck3 high
.ic v(xtop.xcore.xclk.xsample.m)={vdd}      v(xtop.xcore.xclk.sample_b)={vdd}  v(xtop.xcore.xclk.sample)=0
.ic v(xtop.xcore.xclk.xcount_a.m)={vdd}     v(xtop.xcore.xclk.count_a)=0       v(xtop.xcore.xclk.count_a_b)={vdd}
.ic v(xtop.xcore.xclk.xcount_b.m)=0         v(xtop.xcore.xclk.count_b)=0       v(xtop.xcore.xclk.count_b_b)={vdd}
.ic v(xtop.xcore.xclk.xhold0.xflop.m)={vdd} v(xtop.xcore.xclk.hold0)=0         v(xtop.xcore.xclk.hold0_b)={vdd}
.ic v(xtop.xcore.xclk.xhold1.xflop.m)=0     v(xtop.xcore.xclk.hold1)=0         v(xtop.xcore.xclk.hold1_b)={vdd}
.ic v(xtop.xcore.xclk.xhold2.xflop.m)=0     v(xtop.xcore.xclk.hold2)={vdd}     v(xtop.xcore.xclk.hold2_b)=0
.ic v(xtop.xcore.xclk.xhold3.xflop.m)={vdd} v(xtop.xcore.xclk.hold3)={vdd}     v(xtop.xcore.xclk.hold3_b)=0

* modules 0 and 1, half a stacked
.ic v(xtop.xcore.xpm0.b1_a)={vdd}  v(xtop.xcore.xpm0.t1_a)={vdd+vstep}  v(xtop.xcore.xpm0.b2_a)={vdd+vstep}
.ic v(xtop.xcore.xpm0.t2_a)={vdd+2*vstep}  v(xtop.xcore.xpm0.b3_a)={vdd+2*vstep}  v(xtop.xcore.xpm0.t3_a)={vout0}
.ic v(xtop.xcore.xpm0.b1_b)=0  v(xtop.xcore.xpm0.b2_b)=0  v(xtop.xcore.xpm0.b3_b)=0
.ic v(xtop.xcore.xpm0.t1_b)={vdd}  v(xtop.xcore.xpm0.t2_b)={vdd}  v(xtop.xcore.xpm0.t3_b)={vdd}
.ic v(xtop.xcore.xpm0.well_a)={vout0}  v(xtop.xcore.xpm0.well_b)={vout0}

.ic v(xtop.xcore.xpm1.b1_a)={vdd}  v(xtop.xcore.xpm1.t1_a)={vdd+vstep}  v(xtop.xcore.xpm1.b2_a)={vdd+vstep}
.ic v(xtop.xcore.xpm1.t2_a)={vdd+2*vstep}  v(xtop.xcore.xpm1.b3_a)={vdd+2*vstep}  v(xtop.xcore.xpm1.t3_a)={vout0}
.ic v(xtop.xcore.xpm1.b1_b)=0  v(xtop.xcore.xpm1.b2_b)=0  v(xtop.xcore.xpm1.b3_b)=0
.ic v(xtop.xcore.xpm1.t1_b)={vdd}  v(xtop.xcore.xpm1.t2_b)={vdd}  v(xtop.xcore.xpm1.t3_b)={vdd}
.ic v(xtop.xcore.xpm1.well_a)={vout0}  v(xtop.xcore.xpm1.well_b)={vout0}

* modules 2 and 3, half b stacked
.ic v(xtop.xcore.xpm2.b1_b)={vdd}  v(xtop.xcore.xpm2.t1_b)={vdd+vstep}  v(xtop.xcore.xpm2.b2_b)={vdd+vstep}
.ic v(xtop.xcore.xpm2.t2_b)={vdd+2*vstep}  v(xtop.xcore.xpm2.b3_b)={vdd+2*vstep}  v(xtop.xcore.xpm2.t3_b)={vout0}
.ic v(xtop.xcore.xpm2.b1_a)=0  v(xtop.xcore.xpm2.b2_a)=0  v(xtop.xcore.xpm2.b3_a)=0
.ic v(xtop.xcore.xpm2.t1_a)={vdd}  v(xtop.xcore.xpm2.t2_a)={vdd}  v(xtop.xcore.xpm2.t3_a)={vdd}
.ic v(xtop.xcore.xpm2.well_a)={vout0}  v(xtop.xcore.xpm2.well_b)={vout0}

.ic v(xtop.xcore.xpm3.b1_b)={vdd}  v(xtop.xcore.xpm3.t1_b)={vdd+vstep}  v(xtop.xcore.xpm3.b2_b)={vdd+vstep}
.ic v(xtop.xcore.xpm3.t2_b)={vdd+2*vstep}  v(xtop.xcore.xpm3.b3_b)={vdd+2*vstep}  v(xtop.xcore.xpm3.t3_b)={vout0}
.ic v(xtop.xcore.xpm3.b1_a)=0  v(xtop.xcore.xpm3.b2_a)=0  v(xtop.xcore.xpm3.b3_a)=0
.ic v(xtop.xcore.xpm3.t1_a)={vdd}  v(xtop.xcore.xpm3.t2_a)={vdd}  v(xtop.xcore.xpm3.t3_a)={vdd}
.ic v(xtop.xcore.xpm3.well_a)={vout0}  v(xtop.xcore.xpm3.well_b)={vout0}

* preset levels, checked by meas/warmstart.py
bstack  nstack  0 v = {vout0}
bmon    nmon    0 v = {vout0/12}
bmiddle nmiddle 0 v = {vdd+2*vstep}
bcharge ncharge 0 v = {vdd}
bzero   nzero   0 v = 0

*----------------------------------------------------------------------
* run
*----------------------------------------------------------------------
* The read lasts tread after module 0 is selected: out settles within
* about 1 us, and mon follows it with the monitor's 10 us time constant.
* Between clock edges the 50 ns step limit lets the solver take long
* steps, where the default of one TSTEP would not.
.tran 5n {tsel + tread} 0 50n

.control
save v(out) v(mon) v(vdd) v(xtop.xcore.ck0) v(xtop.xcore.ck1) v(xtop.xcore.ck2) v(xtop.xcore.ck3)
+ v(xtop.force) v(xtop.en0) v(xtop.en1) v(xtop.en2) v(xtop.en3) v(xtop.monen) v(xtop.bleed)
+ v(nstack) v(nmon) v(nmiddle) v(ncharge) v(nzero) v(xtop.xcore.xpm0.t3_a) v(xtop.xcore.xpm1.t2_a)
+ v(xtop.xcore.xpm2.t1_a) v(xtop.xcore.xpm3.t3_b)

* Any XSPICE device makes ngspice cut trtol to 1 for the whole circuit,
* which doubles the timepoints. The bridges need no such accuracy.
set xtrtol = 7
run

wrdata testmode.wave v(out) v(mon) v(vdd)
+ v(xtop.xcore.ck0) v(xtop.xcore.ck1) v(xtop.xcore.ck2) v(xtop.xcore.ck3)
+ v(xtop.force) v(xtop.en0) v(xtop.en1) v(xtop.en2) v(xtop.en3) v(xtop.monen) v(xtop.bleed)
wrdata start.wave v(out) v(nstack) v(mon) v(nmon) v(xtop.xcore.xpm0.t3_a) v(nstack)
+ v(xtop.xcore.xpm1.t2_a) v(nmiddle) v(xtop.xcore.xpm2.t1_a) v(ncharge) v(xtop.xcore.xpm3.t3_b) v(nstack)
+ v(xtop.xcore.ck0) v(nzero) v(xtop.xcore.ck2) v(ncharge)
.endc
.end
