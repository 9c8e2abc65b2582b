*----------------------------------------------------------------------
* bias.spice  self-biased current reference for the comparator
*----------------------------------------------------------------------
.subckt bias vdd vss pbias

* beta multiplier core
* weak inversion: I = n*Ut*ln(K)/R, about 200 nA with K = 4 and R = 250 kOhm
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 pbias nb nr vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 nb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loop compensation, holds pbias against slow start-up ringing
xcc vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* degeneration resistor, res_high_po keeps its tc in ngspice
xr1 nr vss vss sky130_fd_pr__res_high_po w=0.35 l=268

* start-up
* st is held high by a weak pull-up until nb rises, then ms2 pulls it low
* and ms1 stops injecting
xms1 pbias st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2 st nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
.ends bias
