*----------------------------------------------------------------------
* divider.spice  output divider, tap mux, monitor tap and bleed
*----------------------------------------------------------------------
.subckt divider out vss vdd sel0 sel1 sel2 monen bleed tap mon

*----------------------------------------------------------------------
* string, 14 MOhm of res_xhigh_po, w = 0.69 um
*----------------------------------------------------------------------
* Every element has r0 on its upper end and r1 on its lower end, so the
* kit's substrate voltage coefficient (keyed on r1) acts in the same sense
* on every element. It leaves the long top elements about 0.2% low, which
* the top lengths absorb (3970 um nominal, drawn as 4 x 991.3 um).
xrt1 out st1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=993.64
xrt2 st1 st2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=993.64
xrt3 st2 st3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=993.64
xrt4 st3 n0  vss sky130_fd_pr__res_xhigh_po w=0.69 l=993.64

* code taps, vref/(3.8 V + 0.1 V k) of out
xr01 n0 n1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=11.979
xr12 n1 n2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=11.380
xr23 n2 n3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=10.825
xr34 n3 n4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=10.310
xr45 n4 n5 vss sky130_fd_pr__res_xhigh_po w=0.69 l=9.830
xr56 n5 n6 vss sky130_fd_pr__res_xhigh_po w=0.69 l=9.383
xr67 n6 n7 vss sky130_fd_pr__res_xhigh_po w=0.69 l=8.966

* monitor tap, out/12
xr7m n7 nm vss sky130_fd_pr__res_xhigh_po w=0.69 l=24.656
xrm0 nm vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=369.831

* wire load
cst1 st2 vss 40f
* wire load
cst2 n4  vss 10f

*----------------------------------------------------------------------
* tap mux, binary tree on sel0, sel1, sel2
*----------------------------------------------------------------------
* Taps sit near 0.4 V, so a plain NMOS passes them with about 1 V of
* overdrive even at 1.45 V; a PMOS half would never conduct there.
xis0 sel0b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip0 sel0b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xis1 sel1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip1 sel1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xis2 sel2b sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip2 sel2b sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* first level, sel0
xm0 n0 sel0b m01 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1 n1 sel0  m01 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2 n2 sel0b m23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm3 n3 sel0  m23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm4 n4 sel0b m45 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm5 n5 sel0  m45 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm6 n6 sel0b m67 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm7 n7 sel0  m67 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second level, sel1
xm8  m01 sel1b mlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm9  m23 sel1  mlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm10 m45 sel1b mhi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm11 m67 sel1  mhi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* third level, sel2
xm12 mlo sel2b tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm13 mhi sel2  tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*----------------------------------------------------------------------
* speed-up capacitor, out to tap
*----------------------------------------------------------------------
* Two units in series, because out reaches 4 vdd in test mode and one
* MIM must never see more than 5 V. Their common plate sm carries no
* string current: an off PMOS (gate and well on st2) only holds it at
* st2 in DC, and equal units keep it near st2 at every out anyway. So the
* only time constant is the tap's, about 0.8 us, and a burst's step is
* forgotten within one pause.
xcs1 out sm  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcs2 sm  tap sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xsm  sm  st2 st2 st2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ leakage only, teraohms
* wire load
ctap tap vss 10f

*----------------------------------------------------------------------
* monitor pass gate
*----------------------------------------------------------------------
* out/12 stays below 0.6 V, so an NMOS alone passes it.
xmon nm monen mon vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*----------------------------------------------------------------------
* bleed, about 10 uA from out while bleed is high
*----------------------------------------------------------------------
* The g5v0d10v5 cascode with its gate on vdd keeps every oxide at or below
* out - vdd, which never exceeds 3 vdd, and leaves the switch below it at
* vdd - Vt, so the switch can be a 1.8 V device.
xrb out nb1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=142.65
xmbc nb1 vdd nb2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbs nb2 bleed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends divider
