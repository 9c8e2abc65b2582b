*----------------------------------------------------------------------
* warm_start.inc  regulated start at the end of a pause
*----------------------------------------------------------------------
* A run that starts here begins as a pause of pulse skipping ends: every
* module stopped with ck0 and ck1 low and ck2 and ck3 high, and the
* buckets at the levels that the last transfer left. The half that stacked
* last holds out on t3, and the other half sits charged to vdd. Only nets
* of the module's own level are set, because they keep their names in the
* extracted netlist.
.include $ROOT/benches/clkgen_start.inc

.param vout0    = {3.785 + 0.1*code}
.param pump_on0 = {vdd}

* The stacked half does not split out - vdd evenly. Bucket 1 also feeds
* the bottom plates and stack drivers above it and ends lowest, bucket 3
* highest. The steps below are the periodic end-of-stack levels of the
* forced core (bucket 1 below bucket 2 by 36 to 48 mV, bucket 2 below
* bucket 3 by 80 to 98 mV, forced at ss_1v45_m40c and the model bench's
* core run at tt_1v55_27c).
.param vlift1   = 0.042
.param vlift2   = 0.089
.param vbucket3 = {(vout0 - vdd + vlift1 + 2*vlift2)/3}
.param vt1      = {vdd + vbucket3 - vlift2 - vlift1}
.param vt2      = {vt1 + vbucket3 - vlift2}

* By default out starts 15 mV below the setting with the comparator on,
* so the run opens with a burst about as long as a steady one. A deck may
* set vout0 and pump_on0 after this file to start in the pause instead.
.ic v(out)={vout0} v(xcore.pump_on)={pump_on0}

* The divider's upper string nodes and the speed-up capacitor's common
* plate get their share of vout0 as the operating point's first guess,
* because a Newton swing far off them overflows res_xhigh_po's power law
* and ngspice reports an error (regulate, tt_1v55_27c, code 2).
.nodeset v(xcore.xdiv.st1)={0.7763*vout0} v(xcore.xdiv.st2)={0.5526*vout0}
.nodeset v(xcore.xdiv.st3)={0.3289*vout0} v(xcore.xdiv.sm)={0.5526*vout0}

* modules 0 and 1, half a stacked
.ic v(xcore.xpm0.b1_a)={vdd}   v(xcore.xpm0.t1_a)={vt1}  v(xcore.xpm0.b2_a)={vt1}
.ic v(xcore.xpm0.t2_a)={vt2}  v(xcore.xpm0.b3_a)={vt2}  v(xcore.xpm0.t3_a)={vout0}
.ic v(xcore.xpm0.b1_b)=0  v(xcore.xpm0.b2_b)=0  v(xcore.xpm0.b3_b)=0
.ic v(xcore.xpm0.t1_b)={vdd}  v(xcore.xpm0.t2_b)={vdd}  v(xcore.xpm0.t3_b)={vdd}
.ic v(xcore.xpm0.well_a)={vout0}  v(xcore.xpm0.well_b)={vout0}

.ic v(xcore.xpm1.b1_a)={vdd}   v(xcore.xpm1.t1_a)={vt1}  v(xcore.xpm1.b2_a)={vt1}
.ic v(xcore.xpm1.t2_a)={vt2}  v(xcore.xpm1.b3_a)={vt2}  v(xcore.xpm1.t3_a)={vout0}
.ic v(xcore.xpm1.b1_b)=0  v(xcore.xpm1.b2_b)=0  v(xcore.xpm1.b3_b)=0
.ic v(xcore.xpm1.t1_b)={vdd}  v(xcore.xpm1.t2_b)={vdd}  v(xcore.xpm1.t3_b)={vdd}
.ic v(xcore.xpm1.well_a)={vout0}  v(xcore.xpm1.well_b)={vout0}

* modules 2 and 3, half b stacked
.ic v(xcore.xpm2.b1_b)={vdd}   v(xcore.xpm2.t1_b)={vt1}  v(xcore.xpm2.b2_b)={vt1}
.ic v(xcore.xpm2.t2_b)={vt2}  v(xcore.xpm2.b3_b)={vt2}  v(xcore.xpm2.t3_b)={vout0}
.ic v(xcore.xpm2.b1_a)=0  v(xcore.xpm2.b2_a)=0  v(xcore.xpm2.b3_a)=0
.ic v(xcore.xpm2.t1_a)={vdd}  v(xcore.xpm2.t2_a)={vdd}  v(xcore.xpm2.t3_a)={vdd}
.ic v(xcore.xpm2.well_a)={vout0}  v(xcore.xpm2.well_b)={vout0}

.ic v(xcore.xpm3.b1_b)={vdd}   v(xcore.xpm3.t1_b)={vt1}  v(xcore.xpm3.b2_b)={vt1}
.ic v(xcore.xpm3.t2_b)={vt2}  v(xcore.xpm3.b3_b)={vt2}  v(xcore.xpm3.t3_b)={vout0}
.ic v(xcore.xpm3.b1_a)=0  v(xcore.xpm3.b2_a)=0  v(xcore.xpm3.b3_a)=0
.ic v(xcore.xpm3.t1_a)={vdd}  v(xcore.xpm3.t2_a)={vdd}  v(xcore.xpm3.t3_a)={vdd}
.ic v(xcore.xpm3.well_a)={vout0}  v(xcore.xpm3.well_b)={vout0}

*----------------------------------------------------------------------
* preset check
*----------------------------------------------------------------------
* A node whose .ic did not apply starts wherever Newton left it. The deck
* writes seven sample nodes, each beside its set level, to start.wave,
* and meas/warmstart.py fails the run on an offset at t = 0.
bstack  nstack  0 v = {vout0}
bmiddle nmiddle 0 v = {vt2}
bcharge ncharge 0 v = {vdd}
bzero   nzero   0 v = 0
.save v(out) v(nstack) v(nmiddle) v(ncharge) v(nzero) v(xcore.ck0) v(xcore.ck2)
.save v(xcore.xpm0.t3_a) v(xcore.xpm1.t2_a) v(xcore.xpm2.t1_a) v(xcore.xpm3.t3_b)
