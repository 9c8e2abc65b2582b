*----------------------------------------------------------------------
* phasegen.spice  non-overlapping two-phase generator
*----------------------------------------------------------------------
.subckt phasegen vdd vss ck p1 p1b p2 p2b

* clock inverter, minimum size
xckp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

*======================================================================
* cross-coupled NOR pair
*======================================================================
* n1 = nor(ckb, p2) is phase 1, n2 = nor(ck, p1) is phase 2
* feedback is taken from p1 and p2, the last outputs, so the gap covers both
* chains; series PMOS at 1 um to balance the edges
xn1pa n1s ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1pb n1  p2  n1s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1na n1  ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1nb n1  p2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xn2pa n2s ck  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2pb n2  p1  n2s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2na n2  ck  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2nb n2  p1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*======================================================================
* phase 1 chain
*======================================================================
* At each edge the charge phase that ends falls first and its half
* stacks, the other half then leaves stack-up, and its charge phase rises
* last. A half leaves stack-up only once the other half's t3 has turned
* its rectifier off, so out never flows back into a floating stack.

* stack delay into 72 fF
* The half whose charge ends stacks 7.7 to 15.6 ns later through the
* l = 2 pull-down, and the other half leaves stack-up 5.3 to 10.7 ns after
* that through the slower l = 3 pull-up (extracted, four corners).
* The MIM load holds the Miller kick on e11 below 0.1 V. A bare
* long-channel inverter overshot the rails by 0.4 V.
xe11p e11 n1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe11n e11 n1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe11c e11 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* 1 um channels limit the crowbar current on the slow ramp
xe12p e12 e11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe12n e12 e11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* p1b buffer, one bottom PMOS gate and two lsdrv inputs
xb1bp p1b e12 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1bn p1b e12 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* charge delay from n1 into 300 fF
* The l = 3 pull-down holds the charge phase off until 12 to 26 ns after
* its half has left stack-up, and the l = 0.5 pull-up ends it first.
xd11p d11 n1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd11n d11 n1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3   ad=0.12 as=0.12 pd=1.42 ps=1.42
xd11c d11 vss sky130_fd_pr__cap_mim_m3_1 w=19.7 l=7.3
xd12p d12 d11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd12n d12 d11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* p1 tapered buffer, three bottom NMOS gates and one lsdrv input
xd13p d13 d12 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd13n d13 d12 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1p  p1  d13 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1n  p1  d13 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

*======================================================================
* phase 2 chain
*======================================================================

* stack delay
xe21p e21 n2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe21n e21 n2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe21c e21 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xe22p e22 e21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe22n e22 e21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* p2b buffer
xb2bp p2b e22 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2bn p2b e22 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* charge delay
xd21p d21 n2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd21n d21 n2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3   ad=0.12 as=0.12 pd=1.42 ps=1.42
xd21c d21 vss sky130_fd_pr__cap_mim_m3_1 w=19.7 l=7.3
xd22p d22 d21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd22n d22 d21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* p2 tapered buffer
xd23p d23 d22 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd23n d23 d22 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2p  p2  d23 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2n  p2  d23 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends phasegen
