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

* regulation: the burst module starts in a pause with ck high, so half b
* has just stacked into out and half a sits charged
.param vstep = {(4.5 - vdd)/3}
.ic v(xburst.b1_b)={vdd}  v(xburst.t1_b)={vdd+vstep}    v(xburst.b2_b)={vdd+vstep}
.ic v(xburst.t2_b)={vdd+2*vstep}  v(xburst.b3_b)={vdd+2*vstep}  v(xburst.t3_b)=4.5
.ic v(xburst.b1_a)=0  v(xburst.b2_a)=0  v(xburst.b3_a)=0
.ic v(xburst.t1_a)={vdd}  v(xburst.t2_a)={vdd}  v(xburst.t3_a)={vdd}

* Run with --at extracted=0 to simulate the schematic, whose inner node
* names differ.
.param extracted = 1
bextracted nextracted 0 v = {extracted}

* Gear integration, because trapezoidal ringing after the driver edges
* inflates the oxide maxima below by a few hundred millivolts.
.options method=gear
.tran 5n 10u


.control
run
let vsup = vecmax(v(vdd_load))

* inner nodes of the drivers and the phase generator are x1.n in the
* schematic and x1_n in the extracted netlist
if v(nextracted)[0] > 0.5
  set s = "_"
else
  set s = "."
end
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
+ v(x$d[1].charge_gate_a)-v(x$d[1].t3_a) v(x$d[1].charge_a)-v(x$d[1].xdrvc_a$s[0]x)
+ v(x$d[1].xdrvc_a$s[0]inb)-v(x$d[1].xdrvc_a$s[0]y) v(x$d[1].xdrvc_a$s[0]inb)
+ v(x$d[1].xdrvc_a$s[0]y)-v(x$d[1].xdrvc_a$s[0]x) v(x$d[1].xdrvc_a$s[0]y)-v(x$d[1].t2_b)
+ v(x$d[1].xdrvc_a$s[0]x)-v(x$d[1].t2_b) v(x$d[1].xdrvc_a$s[0]y) v(x$d[1].xdrvc_a$s[0]x)
+ v(x$d[1].xdrvc_a$s[0]x)-v(x$d[1].charge_gate_a) v(x$d[1].xdrvc_a$s[0]x)-v(vdd_$d)
+ v(x$d[1].xdrvc_a$s[0]y)-v(x$d[1].charge_gate_a) v(x$d[1].xdrvc_a$s[0]y)-v(vdd_$d)
+ v(x$d[1].stack1_gate_a)-v(x$d[1].b2_a) v(x$d[1].stack1_gate_a)-v(x$d[1].t1_a)
+ v(x$d[1].stack2_gate_a)-v(x$d[1].b3_a) v(x$d[1].stack2_gate_a)-v(x$d[1].t2_a)
+ v(x$d[1].nstack_a)-v(x$d[1].xdrv1_a$s[0]x) v(x$d[1].nstack_a)
+ v(x$d[1].xdrv1_a$s[0]inb)-v(x$d[1].xdrv1_a$s[0]y) v(x$d[1].xdrv1_a$s[0]inb)
+ v(x$d[1].xdrv1_a$s[0]y)-v(x$d[1].xdrv1_a$s[0]x) v(x$d[1].xdrv1_a$s[0]y)-v(x$d[1].t1_a)
+ v(x$d[1].xdrv1_a$s[0]x)-v(x$d[1].t1_a) v(x$d[1].xdrv1_a$s[0]y) v(x$d[1].xdrv1_a$s[0]x)
+ v(x$d[1].xdrv1_a$s[0]x)-v(x$d[1].stack1_gate_a) v(x$d[1].xdrv1_a$s[0]y)-v(x$d[1].stack1_gate_a)
+ v(x$d[1].nstack_a)-v(x$d[1].xdrv2_a$s[0]x) v(x$d[1].xdrv2_a$s[0]inb)-v(x$d[1].xdrv2_a$s[0]y)
+ v(x$d[1].xdrv2_a$s[0]inb) v(x$d[1].xdrv2_a$s[0]y)-v(x$d[1].xdrv2_a$s[0]x)
+ v(x$d[1].xdrv2_a$s[0]y)-v(x$d[1].t2_a) v(x$d[1].xdrv2_a$s[0]x)-v(x$d[1].t2_a) v(x$d[1].xdrv2_a$s[0]y)
+ v(x$d[1].xdrv2_a$s[0]x) v(x$d[1].xdrv2_a$s[0]x)-v(x$d[1].stack2_gate_a) v(x$d[1].xdrv2_a$s[0]x)-v(vdd_$d)
+ v(x$d[1].xdrv2_a$s[0]y)-v(x$d[1].stack2_gate_a) v(x$d[1].xdrv2_a$s[0]y)-v(vdd_$d)
+ v(x$d[1].t3_b)-v(out_$d) v(x$d[1].t3_b)-v(x$d[1].t3_a) v(x$d[1].t3_b)-v(x$d[1].well_a)
+ v(out_$d)-v(x$d[1].well_a) v(out_$d)-v(x$d[1].t3_a) v(x$d[1].t3_a)-v(x$d[1].well_a)
+ v(x$d[1].charge_b)-v(x$d[1].b2_b) v(x$d[1].charge_b) v(x$d[1].charge_b)-v(x$d[1].b3_b)
+ v(x$d[1].charge_gate_b)-v(vdd_$d) v(x$d[1].charge_gate_b)-v(x$d[1].t1_b)
+ v(x$d[1].charge_gate_b) v(x$d[1].charge_gate_b)-v(x$d[1].t2_b)
+ v(x$d[1].charge_gate_b)-v(x$d[1].t3_b) v(x$d[1].charge_b)-v(x$d[1].xdrvc_b$s[0]x)
+ v(x$d[1].xdrvc_b$s[0]inb)-v(x$d[1].xdrvc_b$s[0]y) v(x$d[1].xdrvc_b$s[0]inb)
+ v(x$d[1].xdrvc_b$s[0]y)-v(x$d[1].xdrvc_b$s[0]x) v(x$d[1].xdrvc_b$s[0]y)-v(x$d[1].t2_a)
+ v(x$d[1].xdrvc_b$s[0]x)-v(x$d[1].t2_a) v(x$d[1].xdrvc_b$s[0]y) v(x$d[1].xdrvc_b$s[0]x)
+ v(x$d[1].xdrvc_b$s[0]x)-v(x$d[1].charge_gate_b) v(x$d[1].xdrvc_b$s[0]x)-v(vdd_$d)
+ v(x$d[1].xdrvc_b$s[0]y)-v(x$d[1].charge_gate_b) v(x$d[1].xdrvc_b$s[0]y)-v(vdd_$d)
+ v(x$d[1].stack1_gate_b)-v(x$d[1].b2_b) v(x$d[1].stack1_gate_b)-v(x$d[1].t1_b)
+ v(x$d[1].stack2_gate_b)-v(x$d[1].b3_b) v(x$d[1].stack2_gate_b)-v(x$d[1].t2_b)
+ v(x$d[1].nstack_b)-v(x$d[1].xdrv1_b$s[0]x) v(x$d[1].nstack_b)
+ v(x$d[1].xdrv1_b$s[0]inb)-v(x$d[1].xdrv1_b$s[0]y) v(x$d[1].xdrv1_b$s[0]inb)
+ v(x$d[1].xdrv1_b$s[0]y)-v(x$d[1].xdrv1_b$s[0]x) v(x$d[1].xdrv1_b$s[0]y)-v(x$d[1].t1_b)
+ v(x$d[1].xdrv1_b$s[0]x)-v(x$d[1].t1_b) v(x$d[1].xdrv1_b$s[0]y) v(x$d[1].xdrv1_b$s[0]x)
+ v(x$d[1].xdrv1_b$s[0]x)-v(x$d[1].stack1_gate_b) v(x$d[1].xdrv1_b$s[0]y)-v(x$d[1].stack1_gate_b)
+ v(x$d[1].nstack_b)-v(x$d[1].xdrv2_b$s[0]x) v(x$d[1].xdrv2_b$s[0]inb)-v(x$d[1].xdrv2_b$s[0]y)
+ v(x$d[1].xdrv2_b$s[0]inb) v(x$d[1].xdrv2_b$s[0]y)-v(x$d[1].xdrv2_b$s[0]x)
+ v(x$d[1].xdrv2_b$s[0]y)-v(x$d[1].t2_b) v(x$d[1].xdrv2_b$s[0]x)-v(x$d[1].t2_b) v(x$d[1].xdrv2_b$s[0]y)
+ v(x$d[1].xdrv2_b$s[0]x) v(x$d[1].xdrv2_b$s[0]x)-v(x$d[1].stack2_gate_b) v(x$d[1].xdrv2_b$s[0]x)-v(vdd_$d)
+ v(x$d[1].xdrv2_b$s[0]y)-v(x$d[1].stack2_gate_b) v(x$d[1].xdrv2_b$s[0]y)-v(vdd_$d)
+ v(x$d[1].t3_a)-v(x$d[1].well_b) v(out_$d)-v(x$d[1].well_b) v(x$d[1].t3_b)-v(x$d[1].well_b)
    let ox = vecmax(abs($p))
    if ox > g5_oxide
      let g5_oxide = ox
      set g5_worst = "$p"
    end
  end
  foreach p v(ck_$d)-v(x$d[1].xphase$s[0]ckb) v(ck_$d)-v(vdd_$d) v(ck_$d)
+ v(x$d[1].xphase$s[0]ckb)-v(x$d[1].xphase$s[0]n1s) v(x$d[1].xphase$s[0]ckb)-v(vdd_$d)
+ v(x$d[1].charge_b)-v(x$d[1].xphase$s[0]n1) v(x$d[1].charge_b)-v(x$d[1].xphase$s[0]n1s)
+ v(x$d[1].charge_b)-v(vdd_$d) v(x$d[1].xphase$s[0]ckb)-v(x$d[1].xphase$s[0]n1) v(x$d[1].xphase$s[0]ckb)
+ v(x$d[1].charge_b) v(ck_$d)-v(x$d[1].xphase$s[0]n2s) v(x$d[1].charge_a)-v(x$d[1].xphase$s[0]n2)
+ v(x$d[1].charge_a)-v(x$d[1].xphase$s[0]n2s) v(x$d[1].charge_a)-v(vdd_$d)
+ v(ck_$d)-v(x$d[1].xphase$s[0]n2) v(x$d[1].charge_a) v(x$d[1].xphase$s[0]n1)-v(x$d[1].xphase$s[0]e11)
+ v(x$d[1].xphase$s[0]n1)-v(vdd_$d) v(x$d[1].xphase$s[0]n1) v(x$d[1].xphase$s[0]e11)-v(x$d[1].xphase$s[0]e12)
+ v(x$d[1].xphase$s[0]e11)-v(vdd_$d) v(x$d[1].xphase$s[0]e11) v(x$d[1].xphase$s[0]e12)-v(x$d[1].nstack_b)
+ v(x$d[1].xphase$s[0]e12)-v(vdd_$d) v(x$d[1].xphase$s[0]e12) v(x$d[1].xphase$s[0]e12)-v(x$d[1].xphase$s[0]d11)
+ v(x$d[1].xphase$s[0]d11)-v(x$d[1].xphase$s[0]d12) v(x$d[1].xphase$s[0]d11)-v(vdd_$d) v(x$d[1].xphase$s[0]d11)
+ v(x$d[1].xphase$s[0]d12)-v(x$d[1].xphase$s[0]d13) v(x$d[1].xphase$s[0]d12)-v(vdd_$d) v(x$d[1].xphase$s[0]d12)
+ v(x$d[1].xphase$s[0]d13)-v(x$d[1].charge_a) v(x$d[1].xphase$s[0]d13)-v(vdd_$d) v(x$d[1].xphase$s[0]d13)
+ v(x$d[1].xphase$s[0]n2)-v(x$d[1].xphase$s[0]e21) v(x$d[1].xphase$s[0]n2)-v(vdd_$d) v(x$d[1].xphase$s[0]n2)
+ v(x$d[1].xphase$s[0]e21)-v(x$d[1].xphase$s[0]e22) v(x$d[1].xphase$s[0]e21)-v(vdd_$d) v(x$d[1].xphase$s[0]e21)
+ v(x$d[1].xphase$s[0]e22)-v(x$d[1].nstack_a) v(x$d[1].xphase$s[0]e22)-v(vdd_$d) v(x$d[1].xphase$s[0]e22)
+ v(x$d[1].xphase$s[0]e22)-v(x$d[1].xphase$s[0]d21) v(x$d[1].xphase$s[0]d21)-v(x$d[1].xphase$s[0]d22)
+ v(x$d[1].xphase$s[0]d21)-v(vdd_$d) v(x$d[1].xphase$s[0]d21) v(x$d[1].xphase$s[0]d22)-v(x$d[1].xphase$s[0]d23)
+ v(x$d[1].xphase$s[0]d22)-v(vdd_$d) v(x$d[1].xphase$s[0]d22) v(x$d[1].xphase$s[0]d23)-v(x$d[1].charge_b)
+ v(x$d[1].xphase$s[0]d23)-v(vdd_$d) v(x$d[1].xphase$s[0]d23) v(x$d[1].charge_a)-v(x$d[1].b1_a)
+ v(x$d[1].nstack_a)-v(x$d[1].b1_a) v(x$d[1].nstack_a)-v(vdd_$d)
+ v(x$d[1].charge_a)-v(x$d[1].xdrvc_a$s[0]inb) v(x$d[1].nstack_a)-v(x$d[1].xdrv1_a$s[0]inb)
+ v(x$d[1].nstack_a) v(x$d[1].nstack_a)-v(x$d[1].xdrv2_a$s[0]inb) v(x$d[1].charge_b)-v(x$d[1].b1_b)
+ v(x$d[1].nstack_b)-v(x$d[1].b1_b) v(x$d[1].nstack_b)-v(vdd_$d)
+ v(x$d[1].charge_b)-v(x$d[1].xdrvc_b$s[0]inb) v(x$d[1].nstack_b)-v(x$d[1].xdrv1_b$s[0]inb)
+ v(x$d[1].nstack_b) v(x$d[1].nstack_b)-v(x$d[1].xdrv2_b$s[0]inb)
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
