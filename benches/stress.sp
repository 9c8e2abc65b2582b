* stress.sp  supply collapse during a module read
*----------------------------------------------------------------------
.include $ROOT/ip/pump_module.spice
.include $ROOT/ip/divider.spice

* Module 0 is read alone at the test supply, with out at the no-load
* voltage of the stack-up equation for the drawn bottom-plate ratio, the
* most that a repaired module can give. The supply then falls to 0 V in
* tfall, and the load board closes its discharge path at the same time.
* The load board's 2 nF on 20 kOhm (a 40 us time constant) sets how long
* out stays above 5.5 V, and the run lasts until every oxide is back
* below it.
.param vtest = 1.45
.param alpha = 0.009
.param vnl   = {(4 + 4*alpha + alpha*alpha)/(1 + 3*alpha + alpha*alpha)*vtest}
.param vstep = {(vnl - vtest)/3}
.param tcut  = 0.5u
.param tfall = 200n

*----------------------------------------------------------------------
* supply and tester
*----------------------------------------------------------------------
vsup vsrc 0 pwl(0 {vtest} {tcut} {vtest} {tcut + tfall} 0)
rsup vsrc vdd 2

* The module clock and the control pins come from logic on vdd, so each
* is a kit inverter on vdd and falls with it. sel0..2 and monen are high
* (code 7, mode 1), bleed is low.
.subckt logic_pin vdd in out
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends logic_pin
vclk  cksrc 0 pulse({vtest} 0 250n 2n 2n 248n 500n)
xclk  vdd cksrc ck    logic_pin
xsel0 vdd 0     sel0  logic_pin
xsel1 vdd 0     sel1  logic_pin
xsel2 vdd 0     sel2  logic_pin
xmon  vdd 0     monen logic_pin
xbld  vdd vdd   bleed logic_pin

* tester input on the monitor, probe and pad on out
rmon   mon 0 1g
cmon   mon 0 10p
cprobe out 0 5p
* load board capacitor, as for the trim read
cboard out 0 2n

* Load board discharge: its own switch and 20 kOhm, driven from the
* tester at 3.3 V, close as the supply goes.
vdis  ndis  0 pwl(0 0 {tcut} 0 {tcut + 2n} 3.3)
rdisg ndis  gdis 1k
xdis  nsink gdis 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
rdis  out   nsink 20k

*----------------------------------------------------------------------
* the IP
*----------------------------------------------------------------------
xpm  vdd 0 ck out pump_module
xdiv out 0 vdd sel0 sel1 sel2 monen bleed tap mon divider
* comparator input on the tap
ctap tap 0 300f

*----------------------------------------------------------------------
* start
*----------------------------------------------------------------------
* ck starts low with half a stacked on out and half b charged, and the
* read has settled, so the monitor sits at a twelfth of out.
.ic v(out)={vnl} v(mon)={vnl/12}
.ic v(xpm.b1_a)={vtest}  v(xpm.t1_a)={vtest+vstep}  v(xpm.b2_a)={vtest+vstep}
.ic v(xpm.t2_a)={vtest+2*vstep}  v(xpm.b3_a)={vtest+2*vstep}  v(xpm.t3_a)={vnl}
.ic v(xpm.b1_b)=0  v(xpm.b2_b)=0  v(xpm.b3_b)=0
.ic v(xpm.t1_b)={vtest}  v(xpm.t2_b)={vtest}  v(xpm.t3_b)={vtest}
.ic v(xpm.well_a)={vnl}  v(xpm.well_b)={vnl}
.nodeset v(xdiv.st1)={0.7763*vnl} v(xdiv.st2)={0.5526*vnl}
.nodeset v(xdiv.st3)={0.3289*vnl} v(xdiv.sm)={0.5526*vnl}

* preset check
bstack nstack 0 v = {vnl}
bcharge ncharge 0 v = {vtest}

.tran 5n 6u

.control
run
set filetype = ascii
write stress.raw
meas tran vout_start find v(out) at=0.5u
echo "vout_start_v = $&vout_start"
wrdata start.wave v(out) v(nstack) v(xpm.t3_a) v(nstack) v(xpm.t1_b) v(ncharge)
.endc
.end
