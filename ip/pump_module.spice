*----------------------------------------------------------------------
* pump_module.spice  three-stage stack-up pump, two halves
*----------------------------------------------------------------------
.subckt pump_module vdd vss ck out

* Gate oxide and well forward bias are judged by meas/stress.py in the
* regulate, restart, forced and stress runs against the kit's ratings,
* 5.5 V for g5v0d10v5 and 1.95 V for 1.8 V devices, and 0.3 V of forward
* bias on a pumped well.

* phase generator
* At each clock edge the charging half ends its charge phase and stacks,
* and only then does the other half leave stack-up and charge, so a half
* never floats while its rectifier's gate (the other half's t3) is low.
xphase vdd vss ck charge_a nstack_b charge_b nstack_a phasegen

*======================================================================
* half a
*======================================================================

* buckets, 8 units of 30 um x 30 um, top plate on t
xcap1_a t1_a b1_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8
xcap2_a t2_a b2_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8
xcap3_a t3_a b3_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8

* bottom switches, at most 0.65 kOhm at ss with a vdd gate
xbot1n_a b1_a charge_a  vss vss sky130_fd_pr__nfet_01v8      w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xbot1p_a b1_a nstack_a  vdd vdd sky130_fd_pr__pfet_01v8      w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbot2_a  b2_a charge_a  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58
xbot3_a  b3_a charge_a  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58

* charge switches, 1.2 kOhm at ss, 105 C with the loaded gate (Vgs 1.55 V)
* The gate comes from t2_b, two vdd above the source, because the body
* effect at vss lifts the threshold to about 1.3 V.
xchg1_a vdd charge_gate_a t1_a vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xchg2_a vdd charge_gate_a t2_a vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xchg3_a vdd charge_gate_a t3_a vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrvc_a vdd vss charge_a t2_b vdd charge_gate_a lsdrv

* stack switches, well on their source, 0.8 kOhm at ss with 2 vdd of drive
* stack1 swings to vss, so its driver has lo at vss. stack2 only needs vdd.
xstk1_a b2_a stack1_gate_a t1_a t1_a sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstk2_a b3_a stack2_gate_a t2_a t2_a sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdrv1_a vdd vss nstack_a t1_a vss stack1_gate_a lsdrv
xdrv2_a vdd vss nstack_a t2_a vdd stack2_gate_a lsdrv

* rectifier, gate on t3_b, 0.8 kOhm at ss
xrect_a out t3_b t3_a well_a sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* well switches, the well at the higher of t3_a and out
* The t3 side is wider because t3 jumps above out at each stack-up.
xwell3_a well_a out  t3_a well_a sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwello_a well_a t3_a out  well_a sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

*======================================================================
* half b
*======================================================================

* buckets
xcap1_b t1_b b1_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8
xcap2_b t2_b b2_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8
xcap3_b t3_b b3_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8

* bottom switches
xbot1n_b b1_b charge_b  vss vss sky130_fd_pr__nfet_01v8      w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xbot1p_b b1_b nstack_b  vdd vdd sky130_fd_pr__pfet_01v8      w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbot2_b  b2_b charge_b  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58
xbot3_b  b3_b charge_b  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58

* charge switches
xchg1_b vdd charge_gate_b t1_b vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xchg2_b vdd charge_gate_b t2_b vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xchg3_b vdd charge_gate_b t3_b vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrvc_b vdd vss charge_b t2_a vdd charge_gate_b lsdrv

* stack switches
xstk1_b b2_b stack1_gate_b t1_b t1_b sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstk2_b b3_b stack2_gate_b t2_b t2_b sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdrv1_b vdd vss nstack_b t1_b vss stack1_gate_b lsdrv
xdrv2_b vdd vss nstack_b t2_b vdd stack2_gate_b lsdrv

* rectifier and well switches
xrect_b  out    t3_a t3_b well_b sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xwell3_b well_b out  t3_b well_b sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xwello_b well_b t3_b out  well_b sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
.ends pump_module
