* testmode.sp  module 0 read through the test mode, no load
*----------------------------------------------------------------------
.include $ROOT/ip/boost_core.spice
.include $ROOT/ip/boost_top.spice

*----------------------------------------------------------------------
* test supply
*----------------------------------------------------------------------
* Module reads are made at the test supply of 1.45 V, the lowest of the
* supply range, where out rises least in modes 1 to 5, and the bench reads
* as the production test does. Its rows sit at tt_1v55_27c for the models
* and the temperature only, so the deck sets its own supply, and every
* level below and in boost_top's bridges follows vtest, not the corner's
* vdd of 1.55 V.
.param vtest  = 1.45

.param code   = 7
.param fclk   = 8meg
.param sel0_lvl = {code - 2*floor(code/2)}
.param sel1_lvl = {floor(code/2) - 2*floor(code/4)}
.param sel2_lvl = {floor(code/4)}

*----------------------------------------------------------------------
* tester
*----------------------------------------------------------------------
* Frames of eight bits, MSB first, key 0xA: 0xA6 (discharge) and then
* 0xA1 (module 0 alone). tm_sdi moves on the falling edge before the
* rising edge that shifts its bit, and a frame applies on the first rising
* edge with tm_en low. The tester stops tm_clk once the second frame has
* applied.
.param tck    = 100n
.param tfirst = 300n
.func  rise(k) {tfirst + k*tck}
.func  fall(k) {tfirst + k*tck - 0.5*tck}
.param tdis   = {rise(8)}
.param tsel   = {rise(17)}

* meas/testmode.py reads the monitor three times, 9, 13 and 17 us after
* module 0 is selected, so the run stops at the last read. The frame
* applies a few ns after its edge, hence the 50 ns.
.param tstop  = {tsel + 17u + 50n}

vrst nrst 0 pwl(0 0 100n 0 102n {vtest})
vtck ntck 0 pulse(0 {vtest} {tfirst - 1n} 2n 2n {0.5*tck - 2n} {tck} 18)
vten nten 0 pwl(0 0
+ {fall(0)-1n} 0  {fall(0)+1n} {vtest}  {fall(8)-1n} {vtest}   {fall(8)+1n} 0
+ {fall(9)-1n} 0  {fall(9)+1n} {vtest}  {fall(17)-1n} {vtest}  {fall(17)+1n} 0)
vsdi nsdi 0 pwl(0 0
+ {fall(0)-1n} 0   {fall(0)+1n} {vtest}   {fall(1)-1n} {vtest}   {fall(1)+1n} 0
+ {fall(2)-1n} 0   {fall(2)+1n} {vtest}   {fall(3)-1n} {vtest}   {fall(3)+1n} 0
+ {fall(5)-1n} 0   {fall(5)+1n} {vtest}   {fall(7)-1n} {vtest}   {fall(7)+1n} 0
+ {fall(9)-1n} 0   {fall(9)+1n} {vtest}   {fall(10)-1n} {vtest}  {fall(10)+1n} 0
+ {fall(11)-1n} 0  {fall(11)+1n} {vtest}  {fall(12)-1n} {vtest}  {fall(12)+1n} 0
+ {fall(16)-1n} 0  {fall(16)+1n} {vtest}  {fall(17)-1n} {vtest}  {fall(17)+1n} 0)

* tester drivers, 50 Ohm each
rrst nrst rst_n  50
rtck ntck tm_clk 50
rten nten tm_en  50
rsdi nsdi tm_sdi 50

* The tester's monitor input, 1 GOhm and its largest capacitance of
* 10 pF. At wafer test out has no capacitor of its own, only its pad and
* the probe.
rmon   mon 0 1g
cmon   mon 0 10p
cprobe out 0 5p

*----------------------------------------------------------------------
* supply, clock and reference
*----------------------------------------------------------------------
vsup vsrc 0 {vtest}
rsup vsrc vdd 2

* ctrl in Icarus leaves reset in mode 0, where the loop would pump the
* discharged output, so the clock starts only once the mode 6 frame of the
* run has applied.
vclk  cksrc   0 pulse(0 {vtest} {tdis + 0.25/fclk} 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk  cksrc   clk 200
vrefs vrefsrc 0 {vref}
rref  vrefsrc vref 10k

vsel0 nsel0 0 {sel0_lvl*vtest}
vsel1 nsel1 0 {sel1_lvl*vtest}
vsel2 nsel2 0 {sel2_lvl*vtest}
rsel0 nsel0 sel0 2k
rsel1 nsel1 sel1 2k
rsel2 nsel2 sel2 2k

*----------------------------------------------------------------------
* the IP
*----------------------------------------------------------------------
xtop vdd 0 clk vref sel0 sel1 sel2 rst_n tm_clk tm_en tm_sdi mon out boost_top supply={vtest}

*----------------------------------------------------------------------
* discharge path of the load board
*----------------------------------------------------------------------
* 20 kOhm through an nfet_g5v0d10v5, closed in mode 6 and opened as the
* tester sends mode 1, so it is open during the read
vdis  ndis  0 pwl(0 3.3 {fall(17)-2n} 3.3 {fall(17)} 0)
rdisg ndis  gdis 1k
xdis  nsink gdis 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
rdis  out   nsink 20k

*----------------------------------------------------------------------
* start, the end of a discharge
*----------------------------------------------------------------------
* The run starts where mode 6 and the load board leave the part after the
* read of another module, once the tester sees 12 mon below 3 V. out is
* then at 0 V, and mon still lags it at 3 V/12 behind the tap's 1 MOhm
* and the tester's 10 pF. The comparator asks for pumping. Each module is stopped with one half stacked, whose
* rectifier turned off as out fell, so that half keeps the levels below
* (a discharge from a module read at 1.45 V, design note 62). ctrl leaves
* reset in mode 0, where monen is low, so mon holds its level until the
* run's mode 6 frame applies. It then shares its charge with the tap's
* side of the string, which starts at 0 V, and 12 mon is at about 2.4 V
* when module 0 is selected, still lagging out.
.param vmon0 = {3.0/12}
.param vt1   = {vtest + 0.40}
.param vt2   = {vtest + 0.78}
.param vb3   = {vtest + 0.39}
.param vt3   = {vtest + 0.73}
.ic v(out)=0 v(mon)={vmon0} v(xtop.xcore.pump_on)={vtest}

* The divider's upper string nodes and the speed-up capacitor's common
* plate get out's level as the operating point's first guess, because a
* Newton swing far off them overflows res_xhigh_po's power law.
.nodeset v(xtop.xcore.xdiv.st1)=0 v(xtop.xcore.xdiv.st2)=0
.nodeset v(xtop.xcore.xdiv.st3)=0 v(xtop.xcore.xdiv.sm)=0

* clkgen in a pause: ck0 and ck1 low, ck2 and ck3 high
.ic v(xtop.xcore.xclk.xsample.m)={vtest}      v(xtop.xcore.xclk.sample_b)={vtest}  v(xtop.xcore.xclk.sample)=0
.ic v(xtop.xcore.xclk.xcount_a.m)={vtest}     v(xtop.xcore.xclk.count_a)=0         v(xtop.xcore.xclk.count_a_b)={vtest}
.ic v(xtop.xcore.xclk.xcount_b.m)=0           v(xtop.xcore.xclk.count_b)=0         v(xtop.xcore.xclk.count_b_b)={vtest}
.ic v(xtop.xcore.xclk.xhold0.xflop.m)={vtest} v(xtop.xcore.xclk.hold0)=0           v(xtop.xcore.xclk.hold0_b)={vtest}
.ic v(xtop.xcore.xclk.xhold1.xflop.m)=0       v(xtop.xcore.xclk.hold1)=0           v(xtop.xcore.xclk.hold1_b)={vtest}
.ic v(xtop.xcore.xclk.xhold2.xflop.m)=0       v(xtop.xcore.xclk.hold2)={vtest}     v(xtop.xcore.xclk.hold2_b)=0
.ic v(xtop.xcore.xclk.xhold3.xflop.m)={vtest} v(xtop.xcore.xclk.hold3)={vtest}     v(xtop.xcore.xclk.hold3_b)=0

* modules 0 and 1, half a stacked
.ic v(xtop.xcore.xpm0.b1_a)={vtest}  v(xtop.xcore.xpm0.t1_a)={vt1}  v(xtop.xcore.xpm0.b2_a)={vt1}
.ic v(xtop.xcore.xpm0.t2_a)={vt2}  v(xtop.xcore.xpm0.b3_a)={vb3}  v(xtop.xcore.xpm0.t3_a)={vt3}
.ic v(xtop.xcore.xpm0.b1_b)=0  v(xtop.xcore.xpm0.b2_b)=0  v(xtop.xcore.xpm0.b3_b)=0
.ic v(xtop.xcore.xpm0.t1_b)={vtest}  v(xtop.xcore.xpm0.t2_b)={vtest}  v(xtop.xcore.xpm0.t3_b)={vtest}
.ic v(xtop.xcore.xpm0.well_a)={vt3}  v(xtop.xcore.xpm0.well_b)={vtest}

.ic v(xtop.xcore.xpm1.b1_a)={vtest}  v(xtop.xcore.xpm1.t1_a)={vt1}  v(xtop.xcore.xpm1.b2_a)={vt1}
.ic v(xtop.xcore.xpm1.t2_a)={vt2}  v(xtop.xcore.xpm1.b3_a)={vb3}  v(xtop.xcore.xpm1.t3_a)={vt3}
.ic v(xtop.xcore.xpm1.b1_b)=0  v(xtop.xcore.xpm1.b2_b)=0  v(xtop.xcore.xpm1.b3_b)=0
.ic v(xtop.xcore.xpm1.t1_b)={vtest}  v(xtop.xcore.xpm1.t2_b)={vtest}  v(xtop.xcore.xpm1.t3_b)={vtest}
.ic v(xtop.xcore.xpm1.well_a)={vt3}  v(xtop.xcore.xpm1.well_b)={vtest}

* modules 2 and 3, half b stacked
.ic v(xtop.xcore.xpm2.b1_b)={vtest}  v(xtop.xcore.xpm2.t1_b)={vt1}  v(xtop.xcore.xpm2.b2_b)={vt1}
.ic v(xtop.xcore.xpm2.t2_b)={vt2}  v(xtop.xcore.xpm2.b3_b)={vb3}  v(xtop.xcore.xpm2.t3_b)={vt3}
.ic v(xtop.xcore.xpm2.b1_a)=0  v(xtop.xcore.xpm2.b2_a)=0  v(xtop.xcore.xpm2.b3_a)=0
.ic v(xtop.xcore.xpm2.t1_a)={vtest}  v(xtop.xcore.xpm2.t2_a)={vtest}  v(xtop.xcore.xpm2.t3_a)={vtest}
.ic v(xtop.xcore.xpm2.well_a)={vtest}  v(xtop.xcore.xpm2.well_b)={vt3}

.ic v(xtop.xcore.xpm3.b1_b)={vtest}  v(xtop.xcore.xpm3.t1_b)={vt1}  v(xtop.xcore.xpm3.b2_b)={vt1}
.ic v(xtop.xcore.xpm3.t2_b)={vt2}  v(xtop.xcore.xpm3.b3_b)={vb3}  v(xtop.xcore.xpm3.t3_b)={vt3}
.ic v(xtop.xcore.xpm3.b1_a)=0  v(xtop.xcore.xpm3.b2_a)=0  v(xtop.xcore.xpm3.b3_a)=0
.ic v(xtop.xcore.xpm3.t1_a)={vtest}  v(xtop.xcore.xpm3.t2_a)={vtest}  v(xtop.xcore.xpm3.t3_a)={vtest}
.ic v(xtop.xcore.xpm3.well_a)={vtest}  v(xtop.xcore.xpm3.well_b)={vt3}

* preset levels, checked by meas/warmstart.py
bmon    nmon    0 v = {vmon0}
bstack  nstack  0 v = {vt3}
bmiddle nmiddle 0 v = {vt2}
bbucket nbucket 0 v = {vt1}
bcharge ncharge 0 v = {vtest}
bzero   nzero   0 v = 0

*----------------------------------------------------------------------
* run
*----------------------------------------------------------------------
* Between clock edges the 50 ns step limit lets the solver take long
* steps, where the default of one TSTEP would not.
.tran 5n {tstop} 0 50n

.control
save v(out) v(mon) v(vdd) v(xtop.xcore.ck0) v(xtop.xcore.ck1) v(xtop.xcore.ck2) v(xtop.xcore.ck3)
+ v(xtop.force) v(xtop.en0) v(xtop.en1) v(xtop.en2) v(xtop.en3) v(xtop.monen) v(xtop.bleed)
+ v(nmon) v(nstack) v(nmiddle) v(nbucket) v(ncharge) v(nzero)
+ v(xtop.xcore.xpm1.t3_a) v(xtop.xcore.xpm2.t2_b) v(xtop.xcore.xpm3.t1_b) v(xtop.xcore.xpm0.t3_b)

* Any XSPICE device makes ngspice cut trtol to 1 for the whole circuit,
* which doubles the timepoints. trtol = 3 is kept instead, because at 7 a
* coarse step over module 0's phase change flipped clkgen's stopped
* module flops (design note 76), and 1 takes longer than the run's limit.
set xtrtol = 3
run

wrdata testmode.wave v(out) v(mon) v(vdd)
+ v(xtop.xcore.ck0) v(xtop.xcore.ck1) v(xtop.xcore.ck2) v(xtop.xcore.ck3)
+ v(xtop.force) v(xtop.en0) v(xtop.en1) v(xtop.en2) v(xtop.en3) v(xtop.monen) v(xtop.bleed)
wrdata start.wave v(out) v(nzero) v(mon) v(nmon) v(xtop.xcore.xpm1.t3_a) v(nstack)
+ v(xtop.xcore.xpm2.t2_b) v(nmiddle) v(xtop.xcore.xpm3.t1_b) v(nbucket) v(xtop.xcore.xpm0.t3_b) v(ncharge)
+ v(xtop.xcore.ck0) v(nzero) v(xtop.xcore.ck2) v(ncharge)
.endc
.end
