*----------------------------------------------------------------------
* comparator.spice  Schmitt comparator that gates the pumps
*----------------------------------------------------------------------
.subckt comparator vdd vss inp inn pbias out

*----------------------------------------------------------------------
* Tail and input pair
*----------------------------------------------------------------------
* eight bias branches, 1.7 uA at tt and 2.3 uA at ff within the 3 uA budget
xtail        tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8     w=1     l=4    m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt for headroom at ss and -40 C, 256 um2 each for offset (Avt 10.9 mV um)
xpair_p      drain_p   inp       tail      tail  sky130_fd_pr__pfet_01v8_lvt w=64    l=4    ad=18.56 as=18.56 pd=128.58 ps=128.58
xpair_n      drain_n   inn       tail      tail  sky130_fd_pr__pfet_01v8_lvt w=64    l=4    ad=18.56 as=18.56 pd=128.58 ps=128.58

*----------------------------------------------------------------------
* Mirror load
*----------------------------------------------------------------------
* lvt keeps the pair out of triode at ff and 105 C, 32 um2 for matching
xmirror_p    drain_p   drain_p   vss       vss   sky130_fd_pr__nfet_01v8_lvt w=4     l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_n    drain_n   drain_p   vss       vss   sky130_fd_pr__nfet_01v8_lvt w=4     l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58

*----------------------------------------------------------------------
* Steered hysteresis
*----------------------------------------------------------------------
* Each stack is one device of w=1 l=80, about 1/40 of the mirror, and sets
* the hysteresis as 2*n*Ut*ln(1 + 1/40). It stays on and is steered rather
* than gated, because gating dumps its channel charge into drain_p and
* flips the output back.
xhyst_a1     steer_a   drain_p   hyst_a1   vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_a2     hyst_a1   drain_p   hyst_a2   vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_a3     hyst_a2   drain_p   hyst_a3   vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_a4     hyst_a3   drain_p   hyst_a4   vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_a5     hyst_a4   drain_p   hyst_a5   vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_a6     hyst_a5   drain_p   hyst_a6   vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_a7     hyst_a6   drain_p   hyst_a7   vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_a8     hyst_a7   drain_p   hyst_a8   vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_a9     hyst_a8   drain_p   hyst_a9   vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_a10    hyst_a9   drain_p   vss       vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width, l=0.5 for low leakage at 105 C
xsteer_a_on  steer_a   outb      drain_n   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer_a_off steer_a   out       vdd       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
* same stack on the diode side
xhyst_b1     steer_b   drain_p   hyst_b1   vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_b2     hyst_b1   drain_p   hyst_b2   vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_b3     hyst_b2   drain_p   hyst_b3   vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_b4     hyst_b3   drain_p   hyst_b4   vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_b5     hyst_b4   drain_p   hyst_b5   vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_b6     hyst_b5   drain_p   hyst_b6   vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_b7     hyst_b6   drain_p   hyst_b7   vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_b8     hyst_b7   drain_p   hyst_b8   vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_b9     hyst_b8   drain_p   hyst_b9   vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_b10    hyst_b9   drain_p   vss       vss   sky130_fd_pr__nfet_01v8_lvt w=1     l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_b_on  steer_b   out       drain_p   vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer_b_off steer_b   outb      vdd       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

*----------------------------------------------------------------------
* Gain stage and inverters
*----------------------------------------------------------------------
* a quarter of the mirror ratio balances one bias branch at zero input
xgain        gain      drain_n   vss       vss   sky130_fd_pr__nfet_01v8_lvt w=0.5   l=4    ad=0.145 as=0.145 pd=1.58 ps=1.58
xgain_bias   gain      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8     w=1     l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the clkgen sampling flop
xinv_n       out       gain      vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_p       out       gain      vdd       vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* complement for the steering switches
xback_n      outb      out       vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xback_p      outb      out       vdd       vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

*----------------------------------------------------------------------
* Wire loads
*----------------------------------------------------------------------
* wire load
ctail        tail      vss       4f
* wire load
cdrain_p     drain_p   vss       3f
* wire load
cdrain_n     drain_n   vss       3f
* wire load
cgain        gain      vss       1f
* wire load
cout         out       vss       1f
* wire load
coutb        outb      vss       1f
.ends comparator
