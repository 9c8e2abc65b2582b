* pump_block.sp  pump module alone, forced on
*----------------------------------------------------------------------

*======================================================================
* supplies and clocks
*======================================================================
* Each module has its own supply and clock inverter, so that the checks
* below can loop over them by name.
vsup_load    vdd_load    0 {vdd}
vsup_restart vdd_restart 0 {vdd}
vsup_open    vdd_open    0 pwl(0 0 1u {vdd})
vsup_burst   vdd_burst   0 {vdd}

* 2 MHz through kit inverters for real edges
vclk clkin 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
xclkp_load    ck_load    clkin vdd_load    vdd_load    sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkn_load    ck_load    clkin 0           0           sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkp_restart ck_restart clkin vdd_restart vdd_restart sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkn_restart ck_restart clkin 0           0           sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkp_open    ck_open    clkin vdd_open    vdd_open    sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkn_open    ck_open    clkin 0           0           sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pulse skipping: three module periods on, then 2.5 us stopped with the clock low
vburst burstin 0 pwl(0 0 2n {vdd} 248n {vdd} 250n 0 498n 0 500n {vdd} 748n {vdd} 750n 0 998n 0 1000n {vdd}
+ 1248n {vdd} 1250n 0 4000n 0) r=0
xclkp_burst   ck_burst   burstin vdd_burst vdd_burst sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkn_burst   ck_burst   burstin 0         0         sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

*======================================================================
* modules
*======================================================================

* out held at 4.4 V
xload vdd_load 0 ck_load out_load pump_module
cload out_load 0 2n
rhold out_load hold 100
vhold hold 0 4.4

* restart after a pause: out preset, buckets and drivers discharged, 10 uA load
xrestart vdd_restart 0 ck_restart out_restart pump_module
crestart out_restart 0 2n
rrestart out_restart 0 440k

* no load, from every node at 0 V
xopen vdd_open 0 ck_open out_open pump_module
copen out_open 0 20p

* regulation: bursts into 2 nF with 20 uA, out near 4.5 V
xburst vdd_burst 0 ck_burst out_burst pump_module
cburst out_burst 0 2n
iburst out_burst 0 20u

* one bucket on a 1 V/us ramp, to read Cb at the corner
vramp ramp 0 pwl(0 0 10u 10)
xbucket ramp bucket sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8
vbucket bucket 0 0

*======================================================================
* substrate injection of the rectifier wells
*======================================================================
* The p+ regions on t3 (rectifier source and t3-side well switch, 4.64 um2)
* and on out (rectifier drain and out-side well switch, 3.77 um2) are the
* emitters of a vertical PNP into the substrate whenever they lie above
* the well. ngspice returns that junction current to the well, so each
* forward bias of the load module is copied onto the kit's vertical PNP
* of the same emitter area, whose collector current is the charge lost to
* the substrate in silicon.
ewt3a  wt3a  0 xload.t3_a  xload.well_a 1
ewouta wouta 0 out_load    xload.well_a 1
ewt3b  wt3b  0 xload.t3_b  xload.well_b 1
ewoutb woutb 0 out_load    xload.well_b 1
xpnpt3a  subt3a  0 wt3a  sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=10
xpnpouta subouta 0 wouta sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=8
xpnpt3b  subt3b  0 wt3b  sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=10
xpnpoutb suboutb 0 woutb sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=8
vsubt3a  subt3a  0 -1
vsubouta subouta 0 -1
vsubt3b  subt3b  0 -1
vsuboutb suboutb 0 -1

*======================================================================
* initial state
*======================================================================
* out at 4.4 V, and the wells with it, where the well switches hold them
* during a pause
.ic v(out_load)=4.4 v(xload.well_a)=4.4 v(xload.well_b)=4.4
.ic v(out_restart)=4.4 v(xrestart.well_a)=4.4 v(xrestart.well_b)=4.4
.ic v(out_burst)=4.5 v(xburst.well_a)=4.5 v(xburst.well_b)=4.5

* restart: buckets, driver rails and driver outputs discharged
.ic v(xrestart.t1_a)=0 v(xrestart.t2_a)=0 v(xrestart.t3_a)=0
.ic v(xrestart.b1_a)=0 v(xrestart.b2_a)=0 v(xrestart.b3_a)=0
.ic v(xrestart.t1_b)=0 v(xrestart.t2_b)=0 v(xrestart.t3_b)=0
.ic v(xrestart.b1_b)=0 v(xrestart.b2_b)=0 v(xrestart.b3_b)=0
.ic v(xrestart.charge_gate_a)=0 v(xrestart.stack1_gate_a)=0 v(xrestart.stack2_gate_a)=0
.ic v(xrestart.charge_gate_b)=0 v(xrestart.stack1_gate_b)=0 v(xrestart.stack2_gate_b)=0

* Gear integration, because trapezoidal ringing after the driver edges
* inflates the oxide maxima below by a few hundred millivolts.
.options method=gear
.tran 5n 10u

* nodes of the three modules, all used by the oxide check
.save v(out_load) v(out_open) v(out_restart) v(xload.b1_a) v(xload.b1_b) v(xload.b2_a)
+ v(xload.b2_b) v(xload.b3_a) v(xload.b3_b) v(xload.charge_a) v(xload.charge_b)
+ v(xload.charge_gate_a) v(xload.charge_gate_b) v(xload.nstack_a) v(xload.nstack_b)
+ v(xload.stack1_gate_a) v(xload.stack1_gate_b) v(xload.stack2_gate_a) v(xload.stack2_gate_b)
+ v(xload.t1_a) v(xload.t1_b) v(xload.t2_a) v(xload.t2_b) v(xload.t3_a) v(xload.t3_b)
+ v(xload.well_a) v(xload.well_b) v(xload.xdrv1_a.inb) v(xload.xdrv1_a.x) v(xload.xdrv1_a.y)
+ v(xload.xdrv1_b.inb) v(xload.xdrv1_b.x) v(xload.xdrv1_b.y) v(xload.xdrv2_a.inb)
+ v(xload.xdrv2_a.x) v(xload.xdrv2_a.y) v(xload.xdrv2_b.inb) v(xload.xdrv2_b.x)
+ v(xload.xdrv2_b.y) v(xload.xdrvc_a.inb) v(xload.xdrvc_a.x) v(xload.xdrvc_a.y)
+ v(xload.xdrvc_b.inb) v(xload.xdrvc_b.x) v(xload.xdrvc_b.y) v(xload.xphase.ckb)
+ v(xload.xphase.d11) v(xload.xphase.d12) v(xload.xphase.d13) v(xload.xphase.d21)
+ v(xload.xphase.d22) v(xload.xphase.d23) v(xload.xphase.e11) v(xload.xphase.e12)
+ v(xload.xphase.e21) v(xload.xphase.e22) v(xload.xphase.n1) v(xload.xphase.n1s)
+ v(xload.xphase.n2) v(xload.xphase.n2s) v(xopen.b1_a) v(xopen.b1_b) v(xopen.b2_a)
+ v(xopen.b2_b) v(xopen.b3_a) v(xopen.b3_b) v(xopen.charge_a) v(xopen.charge_b)
+ v(xopen.charge_gate_a) v(xopen.charge_gate_b) v(xopen.nstack_a) v(xopen.nstack_b)
+ v(xopen.stack1_gate_a) v(xopen.stack1_gate_b) v(xopen.stack2_gate_a) v(xopen.stack2_gate_b)
+ v(xopen.t1_a) v(xopen.t1_b) v(xopen.t2_a) v(xopen.t2_b) v(xopen.t3_a) v(xopen.t3_b)
+ v(xopen.well_a) v(xopen.well_b) v(xopen.xdrv1_a.inb) v(xopen.xdrv1_a.x) v(xopen.xdrv1_a.y)
+ v(xopen.xdrv1_b.inb) v(xopen.xdrv1_b.x) v(xopen.xdrv1_b.y) v(xopen.xdrv2_a.inb)
+ v(xopen.xdrv2_a.x) v(xopen.xdrv2_a.y) v(xopen.xdrv2_b.inb) v(xopen.xdrv2_b.x)
+ v(xopen.xdrv2_b.y) v(xopen.xdrvc_a.inb) v(xopen.xdrvc_a.x) v(xopen.xdrvc_a.y)
+ v(xopen.xdrvc_b.inb) v(xopen.xdrvc_b.x) v(xopen.xdrvc_b.y) v(xopen.xphase.ckb)
+ v(xopen.xphase.d11) v(xopen.xphase.d12) v(xopen.xphase.d13) v(xopen.xphase.d21)
+ v(xopen.xphase.d22) v(xopen.xphase.d23) v(xopen.xphase.e11) v(xopen.xphase.e12)
+ v(xopen.xphase.e21) v(xopen.xphase.e22) v(xopen.xphase.n1) v(xopen.xphase.n1s)
+ v(xopen.xphase.n2) v(xopen.xphase.n2s) v(xrestart.b1_a) v(xrestart.b1_b) v(xrestart.b2_a)
+ v(xrestart.b2_b) v(xrestart.b3_a) v(xrestart.b3_b) v(xrestart.charge_a) v(xrestart.charge_b)
+ v(xrestart.charge_gate_a) v(xrestart.charge_gate_b) v(xrestart.nstack_a) v(xrestart.nstack_b)
+ v(xrestart.stack1_gate_a) v(xrestart.stack1_gate_b) v(xrestart.stack2_gate_a)
+ v(xrestart.stack2_gate_b) v(xrestart.t1_a) v(xrestart.t1_b) v(xrestart.t2_a) v(xrestart.t2_b)
+ v(xrestart.t3_a) v(xrestart.t3_b) v(xrestart.well_a) v(xrestart.well_b)
+ v(xrestart.xdrv1_a.inb) v(xrestart.xdrv1_a.x) v(xrestart.xdrv1_a.y) v(xrestart.xdrv1_b.inb)
+ v(xrestart.xdrv1_b.x) v(xrestart.xdrv1_b.y) v(xrestart.xdrv2_a.inb) v(xrestart.xdrv2_a.x)
+ v(xrestart.xdrv2_a.y) v(xrestart.xdrv2_b.inb) v(xrestart.xdrv2_b.x) v(xrestart.xdrv2_b.y)
+ v(xrestart.xdrvc_a.inb) v(xrestart.xdrvc_a.x) v(xrestart.xdrvc_a.y) v(xrestart.xdrvc_b.inb)
+ v(xrestart.xdrvc_b.x) v(xrestart.xdrvc_b.y) v(xrestart.xphase.ckb) v(xrestart.xphase.d11)
+ v(xrestart.xphase.d12) v(xrestart.xphase.d13) v(xrestart.xphase.d21) v(xrestart.xphase.d22)
+ v(xrestart.xphase.d23) v(xrestart.xphase.e11) v(xrestart.xphase.e12) v(xrestart.xphase.e21)
+ v(xrestart.xphase.e22) v(xrestart.xphase.n1) v(xrestart.xphase.n1s) v(xrestart.xphase.n2)
+ v(xrestart.xphase.n2s)
.save v(out_burst) v(xburst.b1_a) v(xburst.b1_b) v(xburst.b2_a) v(xburst.b2_b) v(xburst.b3_a)
+ v(xburst.b3_b) v(xburst.charge_a) v(xburst.charge_b) v(xburst.charge_gate_a)
+ v(xburst.charge_gate_b) v(xburst.nstack_a) v(xburst.nstack_b) v(xburst.stack1_gate_a)
+ v(xburst.stack1_gate_b) v(xburst.stack2_gate_a) v(xburst.stack2_gate_b) v(xburst.t1_a)
+ v(xburst.t1_b) v(xburst.t2_a) v(xburst.t2_b) v(xburst.t3_a) v(xburst.t3_b) v(xburst.well_a)
+ v(xburst.well_b) v(xburst.xdrv1_a.inb) v(xburst.xdrv1_a.x) v(xburst.xdrv1_a.y)
+ v(xburst.xdrv1_b.inb) v(xburst.xdrv1_b.x) v(xburst.xdrv1_b.y) v(xburst.xdrv2_a.inb)
+ v(xburst.xdrv2_a.x) v(xburst.xdrv2_a.y) v(xburst.xdrv2_b.inb) v(xburst.xdrv2_b.x)
+ v(xburst.xdrv2_b.y) v(xburst.xdrvc_a.inb) v(xburst.xdrvc_a.x) v(xburst.xdrvc_a.y)
+ v(xburst.xdrvc_b.inb) v(xburst.xdrvc_b.x) v(xburst.xdrvc_b.y) v(xburst.xphase.ckb)
+ v(xburst.xphase.d11) v(xburst.xphase.d12) v(xburst.xphase.d13) v(xburst.xphase.d21)
+ v(xburst.xphase.d22) v(xburst.xphase.d23) v(xburst.xphase.e11) v(xburst.xphase.e12)
+ v(xburst.xphase.e21) v(xburst.xphase.e22) v(xburst.xphase.n1) v(xburst.xphase.n1s)
+ v(xburst.xphase.n2) v(xburst.xphase.n2s)
.save v(vdd_load) v(vdd_restart) v(vdd_open) v(vdd_burst) v(ck_load) v(ck_restart) v(ck_open)
.save v(ck_burst)
.save i(vhold) i(vbucket) i(vsubt3a) i(vsubouta) i(vsubt3b) i(vsuboutb)

.control
run
let vsup = vecmax(v(vdd_load))
define least(a, b) (a + b - abs(a - b))/2
define most(a, b) (a + b + abs(a - b))/2
set halves = ( a b )
set others = ( b a )

*======================================================================
* gate-level gaps in steady state
*======================================================================
* An upper switch counts as off with less than 0.5 V of gate drive, and a
* bottom switch as on from 0.35 V of gate drive.
let gap_upper = 1
let gap_bottom = 1
let gap_rect = 1
foreach d load open
  let i = 1
  while i le 2
    set h = $halves[$&i]
    set o = $others[$&i]

    * stack-up of half h
    let lift = v(x$d[1].nstack_$h) - v(vdd_$d) + 0.35
    meas tran t_lift when lift=0 fall=1 td=7u
    let t_from = t_lift - 200n
    let t_to = t_lift + 100n
    let charge_drive = v(x$d[1].charge_gate_$h) - v(vdd_$d) - 0.5
    meas tran t_charge_off when charge_drive=0 fall=last from=$&t_from to=$&t_to
    let stack1_drive = v(x$d[1].t1_$h) - v(x$d[1].stack1_gate_$h) - 0.5
    meas tran t_stack_on when stack1_drive=0 rise=last from=$&t_from to=$&t_to
    let bottom_drive = v(x$d[1].charge_$h) - 0.35
    meas tran t_bottom_off when bottom_drive=0 fall=last from=$&t_from to=$&t_to
    let gap_upper = least(gap_upper, least(t_lift - t_charge_off, t_stack_on - t_charge_off))
    let gap_bottom = least(gap_bottom, t_lift - t_bottom_off)

    * charge-up of half h
    meas tran t_bottom_on when bottom_drive=0 rise=1 td=7u
    let t_from = t_bottom_on - 200n
    let t_to = t_bottom_on + 100n
    meas tran t_stack1_off when stack1_drive=0 fall=last from=$&t_from to=$&t_to
    let stack2_drive = v(x$d[1].t2_$h) - v(x$d[1].stack2_gate_$h) - 0.5
    meas tran t_stack2_off when stack2_drive=0 fall=last from=$&t_from to=$&t_to
    meas tran t_lift_off when lift=0 rise=last from=$&t_from to=$&t_to
    let gap_upper = least(gap_upper, least(t_bottom_on - t_stack1_off, t_bottom_on - t_stack2_off))
    let gap_bottom = least(gap_bottom, t_bottom_on - t_lift_off)

    * rectifier of half h: off before t3 falls below out
    let rect_drive = v(out_$d) - v(x$d[1].t3_$o) - 0.5
    let t3_drop = v(out_$d) - v(x$d[1].t3_$h) - 0.5
    meas tran t_t3_drop when t3_drop=0 rise=1 td=7u
    let t_from = t_t3_drop - 200n
    let t_to = t_t3_drop + 100n
    meas tran t_rect_off when rect_drive=0 fall=last from=$&t_from to=$&t_to
    let gap_rect = least(gap_rect, t_t3_drop - t_rect_off)
    let i = i + 1
  end
end
let gap_upper_ns = gap_upper*1e9
let gap_bottom_ns = gap_bottom*1e9
let gap_rectifier_ns = gap_rect*1e9
echo "gap_upper_ns = $&gap_upper_ns"
echo "gap_bottom_ns = $&gap_bottom_ns"
echo "gap_rectifier_ns = $&gap_rectifier_ns"

*======================================================================
* charge-switch drive
*======================================================================
* Gate-to-source voltage 10 ns before the charge switch turns off, at 10 uA
* near 4.4 V (restart module, settled) and at 4.4 V held.
foreach d restart load
  let vgs_min = 10
  let i = 1
  while i le 2
    set h = $halves[$&i]
    let charge_drive = v(x$d[1].charge_gate_$h) - v(vdd_$d) - 0.5
    meas tran t_charge_off when charge_drive=0 fall=1 td=9u
    let t_sample = t_charge_off - 10n
    let vgs = v(x$d[1].charge_gate_$h) - v(x$d[1].t3_$h)
    meas tran vgs_end find vgs at=$&t_sample
    let vgs_min = least(vgs_min, vgs_end)
    let i = i + 1
  end
  let charge_vgs_$d = vgs_min
end
echo "charge_vgs_10u_v = $&charge_vgs_restart"
echo "charge_vgs_4v4_v = $&charge_vgs_load"

*======================================================================
* rectifier well
*======================================================================
let well_forward = -10
foreach d load open restart burst
  let i = 1
  while i le 2
    set h = $halves[$&i]
    let well_forward = most(well_forward, vecmax(v(x$d[1].t3_$h) - v(x$d[1].well_$h)))
    let well_forward = most(well_forward, vecmax(v(out_$d) - v(x$d[1].well_$h)))
    let i = i + 1
  end
end
echo "well_forward_max_v = $&well_forward"

* collector charge of the four replicas against the charge delivered,
* over eight module periods of the load module
meas tran qsub_t3a integ i(vsubt3a) from=6u to=10u
meas tran qsub_outa integ i(vsubouta) from=6u to=10u
meas tran qsub_t3b integ i(vsubt3b) from=6u to=10u
meas tran qsub_outb integ i(vsuboutb) from=6u to=10u
meas tran qdelivered integ i(vhold) from=6u to=10u
let substrate_share_pct = 100*abs(qsub_t3a + qsub_outa + qsub_t3b + qsub_outb)/abs(qdelivered)
echo "substrate_share_pct = $&substrate_share_pct"

*======================================================================
* load line
*======================================================================
meas tran vnl avg v(out_open) from=9u to=10u
meas tran vnl_before avg v(out_open) from=8u to=9u
meas tran iload avg i(vhold) from=6u to=10u
meas tran ibucket avg i(vbucket) from=2u to=10u
let vnl_drift_mv = (vnl - vnl_before)*1e3
let load_4v4_ua = iload*1e6
let req_kohm = (vnl - 4.4)/iload/1e3
let cb_pf = ibucket*1e6
let req_ratio = req_kohm*1e3/(3/(4e6*cb_pf*1e-12))
echo "vnl_v = $&vnl"
echo "vnl_drift_mv = $&vnl_drift_mv"
echo "load_4v4_ua = $&load_4v4_ua"
echo "req_kohm = $&req_kohm"
echo "bucket_pf = $&cb_pf"
echo "req_ratio = $&req_ratio"

*======================================================================
* restart
*======================================================================
meas tran restart_low min v(out_restart)
meas tran restart_end avg v(out_restart) from=9.5u to=10u
echo "restart_min_v = $&restart_low"
echo "restart_end_v = $&restart_end"

*======================================================================
* gate oxide
*======================================================================
* Largest gate-to-source, gate-to-drain and gate-to-bulk voltage of every
* device in the four modules, over the whole run, against the kit's
* ratings: 5.5 V for the g5v0d10v5 devices and 1.95 V for the 1.8 V
* devices (SkyWater SKY130 PDK documentation, Device Details, operating
* voltages of the 1.8V and 5.0V/10.5V FETs).
let g5_rating_v = 5.5
let lv_rating_v = 1.95
let g5_oxide = 0
let lv_oxide = 0
set g5_worst = none
set lv_worst = none
foreach d load open restart burst
  foreach p v(x$d[1].charge_a)-v(x$d[1].b2_a) v(x$d[1].charge_a) v(x$d[1].charge_a)-v(x$d[1].b3_a)
+ v(x$d[1].charge_gate_a)-v(vdd_$d) v(x$d[1].charge_gate_a)-v(x$d[1].t1_a)
+ v(x$d[1].charge_gate_a) v(x$d[1].charge_gate_a)-v(x$d[1].t2_a)
+ v(x$d[1].charge_gate_a)-v(x$d[1].t3_a) v(x$d[1].charge_a)-v(x$d[1].xdrvc_a.x)
+ v(x$d[1].xdrvc_a.inb)-v(x$d[1].xdrvc_a.y) v(x$d[1].xdrvc_a.inb)
+ v(x$d[1].xdrvc_a.y)-v(x$d[1].xdrvc_a.x) v(x$d[1].xdrvc_a.y)-v(x$d[1].t2_b)
+ v(x$d[1].xdrvc_a.x)-v(x$d[1].t2_b) v(x$d[1].xdrvc_a.y) v(x$d[1].xdrvc_a.x)
+ v(x$d[1].xdrvc_a.x)-v(x$d[1].charge_gate_a) v(x$d[1].xdrvc_a.x)-v(vdd_$d)
+ v(x$d[1].xdrvc_a.y)-v(x$d[1].charge_gate_a) v(x$d[1].xdrvc_a.y)-v(vdd_$d)
+ v(x$d[1].stack1_gate_a)-v(x$d[1].b2_a) v(x$d[1].stack1_gate_a)-v(x$d[1].t1_a)
+ v(x$d[1].stack2_gate_a)-v(x$d[1].b3_a) v(x$d[1].stack2_gate_a)-v(x$d[1].t2_a)
+ v(x$d[1].nstack_a)-v(x$d[1].xdrv1_a.x) v(x$d[1].nstack_a)
+ v(x$d[1].xdrv1_a.inb)-v(x$d[1].xdrv1_a.y) v(x$d[1].xdrv1_a.inb)
+ v(x$d[1].xdrv1_a.y)-v(x$d[1].xdrv1_a.x) v(x$d[1].xdrv1_a.y)-v(x$d[1].t1_a)
+ v(x$d[1].xdrv1_a.x)-v(x$d[1].t1_a) v(x$d[1].xdrv1_a.y) v(x$d[1].xdrv1_a.x)
+ v(x$d[1].xdrv1_a.x)-v(x$d[1].stack1_gate_a) v(x$d[1].xdrv1_a.y)-v(x$d[1].stack1_gate_a)
+ v(x$d[1].nstack_a)-v(x$d[1].xdrv2_a.x) v(x$d[1].xdrv2_a.inb)-v(x$d[1].xdrv2_a.y)
+ v(x$d[1].xdrv2_a.inb) v(x$d[1].xdrv2_a.y)-v(x$d[1].xdrv2_a.x)
+ v(x$d[1].xdrv2_a.y)-v(x$d[1].t2_a) v(x$d[1].xdrv2_a.x)-v(x$d[1].t2_a) v(x$d[1].xdrv2_a.y)
+ v(x$d[1].xdrv2_a.x) v(x$d[1].xdrv2_a.x)-v(x$d[1].stack2_gate_a) v(x$d[1].xdrv2_a.x)-v(vdd_$d)
+ v(x$d[1].xdrv2_a.y)-v(x$d[1].stack2_gate_a) v(x$d[1].xdrv2_a.y)-v(vdd_$d)
+ v(x$d[1].t3_b)-v(out_$d) v(x$d[1].t3_b)-v(x$d[1].t3_a) v(x$d[1].t3_b)-v(x$d[1].well_a)
+ v(out_$d)-v(x$d[1].well_a) v(out_$d)-v(x$d[1].t3_a) v(x$d[1].t3_a)-v(x$d[1].well_a)
+ v(x$d[1].charge_b)-v(x$d[1].b2_b) v(x$d[1].charge_b) v(x$d[1].charge_b)-v(x$d[1].b3_b)
+ v(x$d[1].charge_gate_b)-v(vdd_$d) v(x$d[1].charge_gate_b)-v(x$d[1].t1_b)
+ v(x$d[1].charge_gate_b) v(x$d[1].charge_gate_b)-v(x$d[1].t2_b)
+ v(x$d[1].charge_gate_b)-v(x$d[1].t3_b) v(x$d[1].charge_b)-v(x$d[1].xdrvc_b.x)
+ v(x$d[1].xdrvc_b.inb)-v(x$d[1].xdrvc_b.y) v(x$d[1].xdrvc_b.inb)
+ v(x$d[1].xdrvc_b.y)-v(x$d[1].xdrvc_b.x) v(x$d[1].xdrvc_b.y)-v(x$d[1].t2_a)
+ v(x$d[1].xdrvc_b.x)-v(x$d[1].t2_a) v(x$d[1].xdrvc_b.y) v(x$d[1].xdrvc_b.x)
+ v(x$d[1].xdrvc_b.x)-v(x$d[1].charge_gate_b) v(x$d[1].xdrvc_b.x)-v(vdd_$d)
+ v(x$d[1].xdrvc_b.y)-v(x$d[1].charge_gate_b) v(x$d[1].xdrvc_b.y)-v(vdd_$d)
+ v(x$d[1].stack1_gate_b)-v(x$d[1].b2_b) v(x$d[1].stack1_gate_b)-v(x$d[1].t1_b)
+ v(x$d[1].stack2_gate_b)-v(x$d[1].b3_b) v(x$d[1].stack2_gate_b)-v(x$d[1].t2_b)
+ v(x$d[1].nstack_b)-v(x$d[1].xdrv1_b.x) v(x$d[1].nstack_b)
+ v(x$d[1].xdrv1_b.inb)-v(x$d[1].xdrv1_b.y) v(x$d[1].xdrv1_b.inb)
+ v(x$d[1].xdrv1_b.y)-v(x$d[1].xdrv1_b.x) v(x$d[1].xdrv1_b.y)-v(x$d[1].t1_b)
+ v(x$d[1].xdrv1_b.x)-v(x$d[1].t1_b) v(x$d[1].xdrv1_b.y) v(x$d[1].xdrv1_b.x)
+ v(x$d[1].xdrv1_b.x)-v(x$d[1].stack1_gate_b) v(x$d[1].xdrv1_b.y)-v(x$d[1].stack1_gate_b)
+ v(x$d[1].nstack_b)-v(x$d[1].xdrv2_b.x) v(x$d[1].xdrv2_b.inb)-v(x$d[1].xdrv2_b.y)
+ v(x$d[1].xdrv2_b.inb) v(x$d[1].xdrv2_b.y)-v(x$d[1].xdrv2_b.x)
+ v(x$d[1].xdrv2_b.y)-v(x$d[1].t2_b) v(x$d[1].xdrv2_b.x)-v(x$d[1].t2_b) v(x$d[1].xdrv2_b.y)
+ v(x$d[1].xdrv2_b.x) v(x$d[1].xdrv2_b.x)-v(x$d[1].stack2_gate_b) v(x$d[1].xdrv2_b.x)-v(vdd_$d)
+ v(x$d[1].xdrv2_b.y)-v(x$d[1].stack2_gate_b) v(x$d[1].xdrv2_b.y)-v(vdd_$d)
+ v(x$d[1].t3_a)-v(x$d[1].well_b) v(out_$d)-v(x$d[1].well_b) v(x$d[1].t3_b)-v(x$d[1].well_b)
    let ox = vecmax(abs($p))
    if ox > g5_oxide
      let g5_oxide = ox
      set g5_worst = "$p"
    end
  end
  foreach p v(ck_$d)-v(x$d[1].xphase.ckb) v(ck_$d)-v(vdd_$d) v(ck_$d)
+ v(x$d[1].xphase.ckb)-v(x$d[1].xphase.n1s) v(x$d[1].xphase.ckb)-v(vdd_$d)
+ v(x$d[1].charge_b)-v(x$d[1].xphase.n1) v(x$d[1].charge_b)-v(x$d[1].xphase.n1s)
+ v(x$d[1].charge_b)-v(vdd_$d) v(x$d[1].xphase.ckb)-v(x$d[1].xphase.n1) v(x$d[1].xphase.ckb)
+ v(x$d[1].charge_b) v(ck_$d)-v(x$d[1].xphase.n2s) v(x$d[1].charge_a)-v(x$d[1].xphase.n2)
+ v(x$d[1].charge_a)-v(x$d[1].xphase.n2s) v(x$d[1].charge_a)-v(vdd_$d)
+ v(ck_$d)-v(x$d[1].xphase.n2) v(x$d[1].charge_a) v(x$d[1].xphase.n1)-v(x$d[1].xphase.e11)
+ v(x$d[1].xphase.n1)-v(vdd_$d) v(x$d[1].xphase.n1) v(x$d[1].xphase.e11)-v(x$d[1].xphase.e12)
+ v(x$d[1].xphase.e11)-v(vdd_$d) v(x$d[1].xphase.e11) v(x$d[1].xphase.e12)-v(x$d[1].nstack_b)
+ v(x$d[1].xphase.e12)-v(vdd_$d) v(x$d[1].xphase.e12) v(x$d[1].xphase.e12)-v(x$d[1].xphase.d11)
+ v(x$d[1].xphase.d11)-v(x$d[1].xphase.d12) v(x$d[1].xphase.d11)-v(vdd_$d) v(x$d[1].xphase.d11)
+ v(x$d[1].xphase.d12)-v(x$d[1].xphase.d13) v(x$d[1].xphase.d12)-v(vdd_$d) v(x$d[1].xphase.d12)
+ v(x$d[1].xphase.d13)-v(x$d[1].charge_a) v(x$d[1].xphase.d13)-v(vdd_$d) v(x$d[1].xphase.d13)
+ v(x$d[1].xphase.n2)-v(x$d[1].xphase.e21) v(x$d[1].xphase.n2)-v(vdd_$d) v(x$d[1].xphase.n2)
+ v(x$d[1].xphase.e21)-v(x$d[1].xphase.e22) v(x$d[1].xphase.e21)-v(vdd_$d) v(x$d[1].xphase.e21)
+ v(x$d[1].xphase.e22)-v(x$d[1].nstack_a) v(x$d[1].xphase.e22)-v(vdd_$d) v(x$d[1].xphase.e22)
+ v(x$d[1].xphase.e22)-v(x$d[1].xphase.d21) v(x$d[1].xphase.d21)-v(x$d[1].xphase.d22)
+ v(x$d[1].xphase.d21)-v(vdd_$d) v(x$d[1].xphase.d21) v(x$d[1].xphase.d22)-v(x$d[1].xphase.d23)
+ v(x$d[1].xphase.d22)-v(vdd_$d) v(x$d[1].xphase.d22) v(x$d[1].xphase.d23)-v(x$d[1].charge_b)
+ v(x$d[1].xphase.d23)-v(vdd_$d) v(x$d[1].xphase.d23) v(x$d[1].charge_a)-v(x$d[1].b1_a)
+ v(x$d[1].nstack_a)-v(x$d[1].b1_a) v(x$d[1].nstack_a)-v(vdd_$d)
+ v(x$d[1].charge_a)-v(x$d[1].xdrvc_a.inb) v(x$d[1].nstack_a)-v(x$d[1].xdrv1_a.inb)
+ v(x$d[1].nstack_a) v(x$d[1].nstack_a)-v(x$d[1].xdrv2_a.inb) v(x$d[1].charge_b)-v(x$d[1].b1_b)
+ v(x$d[1].nstack_b)-v(x$d[1].b1_b) v(x$d[1].nstack_b)-v(vdd_$d)
+ v(x$d[1].charge_b)-v(x$d[1].xdrvc_b.inb) v(x$d[1].nstack_b)-v(x$d[1].xdrv1_b.inb)
+ v(x$d[1].nstack_b) v(x$d[1].nstack_b)-v(x$d[1].xdrv2_b.inb)
    let ox = vecmax(abs($p))
    if ox > lv_oxide
      let lv_oxide = ox
      set lv_worst = "$p"
    end
  end
end
echo "g5_oxide_max_v = $&g5_oxide"
echo "lv_oxide_max_v = $&lv_oxide"
echo "g5_rating_v = $&g5_rating_v"
echo "lv_rating_v = $&lv_rating_v"
echo "* worst g5 oxide $g5_worst"
echo "* worst 1.8 V oxide $lv_worst"
.endc
.end
