*----------------------------------------------------------------------
* comparator.spice  Schmitt comparator that gates the pumps
*----------------------------------------------------------------------
.subckt comparator vdd vss inp inn pbias out

*----------------------------------------------------------------------
* Tail and input pair
*----------------------------------------------------------------------
* eight bias branches, with the gain branch 1.9 uA at tt and 2.7 uA at ff, 105 C
xtail        tail      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8     w=1     l=4     m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt for headroom at ss and -40 C, 256 um2 each for offset (Avt 10.9 mV um)
* Eight fingers leave each drain as four inner stripes, with half the
* junction area and almost no sidewall on drain_n, which sets the rising
* delay.
xpair_p      drain_p   inp       tail      tail  sky130_fd_pr__pfet_01v8_lvt w=64    l=4     nf=8    ad=9.28  as=11.6  pd=2.32  ps=18.9
xpair_n      drain_n   inn       tail      tail  sky130_fd_pr__pfet_01v8_lvt w=64    l=4     nf=8    ad=9.28  as=11.6  pd=2.32  ps=18.9

*----------------------------------------------------------------------
* Mirror load
*----------------------------------------------------------------------
* lvt and W/L = 1 keep the pair out of triode at ff and 105 C, where the
* tail sits only 0.24 V above the inputs. 64 um2 each for matching.
xmirror_p    drain_p   drain_p   vss       vss   sky130_fd_pr__nfet_01v8_lvt w=8     l=8     ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_n    drain_n   drain_p   vss       vss   sky130_fd_pr__nfet_01v8_lvt w=8     l=8     ad=2.32 as=2.32 pd=16.58 ps=16.58

*----------------------------------------------------------------------
* Steered hysteresis
*----------------------------------------------------------------------
* A stack of 17 tail units gives 1/136 of the tail current, which is
* steered into drain_n while out is high and into drain_p while it is
* low. The source stays on, so no channel charge is dumped at a flip.
xhyst_1      hyst_1    pbias     vdd       vdd   sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_2      hyst_2    pbias     hyst_1    vdd   sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_3      hyst_3    pbias     hyst_2    vdd   sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_4      hyst_4    pbias     hyst_3    vdd   sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_5      hyst_5    pbias     hyst_4    vdd   sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_6      hyst_6    pbias     hyst_5    vdd   sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_7      hyst_7    pbias     hyst_6    vdd   sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_8      hyst_8    pbias     hyst_7    vdd   sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_9      hyst_9    pbias     hyst_8    vdd   sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_10     hyst_10   pbias     hyst_9    vdd   sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_11     hyst_11   pbias     hyst_10   vdd   sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_12     hyst_12   pbias     hyst_11   vdd   sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_13     hyst_13   pbias     hyst_12   vdd   sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_14     hyst_14   pbias     hyst_13   vdd   sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_15     hyst_15   pbias     hyst_14   vdd   sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_16     hyst_16   pbias     hyst_15   vdd   sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xhyst_17     hyst      pbias     hyst_16   vdd   sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_n     drain_n   outb      hyst      vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer_p     drain_p   out       hyst      vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.122 as=0.122 pd=1.42 ps=1.42

*----------------------------------------------------------------------
* Gain stage
*----------------------------------------------------------------------
* a quarter of the mirror ratio balances one bias branch at zero input
xgain        gain      drain_n   vss       vss   sky130_fd_pr__nfet_01v8_lvt w=0.5   l=2     ad=0.145 as=0.145 pd=1.58 ps=1.58
xgain_bias   gain      pbias     vdd       vdd   sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58
* While gain is low, drain_n is held one gate voltage above it instead of
* rising to the tail. It then has tens of millivolts to fall at a rising
* crossing, not 300, which keeps the 8 mV/us delay within 250 ns.
xclamp       drain_n   drain_n   gain      vss   sky130_fd_pr__nfet_01v8_lvt w=0.5   l=4     ad=0.145 as=0.145 pd=1.58 ps=1.58

*----------------------------------------------------------------------
* Regenerative output
*----------------------------------------------------------------------
* Schmitt trigger, so out snaps however slowly gain crosses
xschmitt_n1  schmitt_n gain      vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xschmitt_n2  schmitt   gain      schmitt_n vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xschmitt_nf  schmitt_n schmitt   vdd       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xschmitt_p1  schmitt_p gain      vdd       vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xschmitt_p2  schmitt   gain      schmitt_p vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xschmitt_pf  schmitt_p schmitt   vss       vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* complement for the steering switches
xback_n      outb      schmitt   vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xback_p      outb      schmitt   vdd       vdd   sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* drives the clkgen sampling flop
xinv_n       out       outb      vss       vss   sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_p       out       outb      vdd       vdd   sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94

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
cschmitt     schmitt   vss       1f
* wire load
cout         out       vss       1f
* wire load
coutb        outb      vss       1f
.ends comparator
