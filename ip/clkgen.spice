*----------------------------------------------------------------------
* clkgen.spice  four-phase gated module clocks from 8 MHz
*----------------------------------------------------------------------
.subckt clkgen vdd vss clk pump_on force en0 en1 en2 en3 ck0 ck1 ck2 ck3

*----------------------------------------------------------------------
* clock input buffer
*----------------------------------------------------------------------
xclkb_n   clk_b     clk       vss     vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ drives the gate's wide pair
xclkb_p   clk_b     clk       vdd     vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62  $ drives the gate's wide pair
xclkp_n   clk_p     clk_b     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclkp_p   clk_p     clk_b     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclkn_n   clk_n     clk_p     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclkn_p   clk_n     clk_p     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* wire load
cw_clk_b  clk_b     vss 2f

*----------------------------------------------------------------------
* request sampling, falling clock edge
*----------------------------------------------------------------------

* Force joins pump_on ahead of the flop, so a test-mode change also moves
* the module clocks through one sampling stage.
xreq_na   request_b pump_on   vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreq_nb   request_b force     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreq_pa   request_x pump_on   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xreq_pb   request_b force     request_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xsample   vdd vss request_b clk_n clk_p sample_b sample flop
* wire load
cw_sample sample_b  vss 2f

*----------------------------------------------------------------------
* clock gate
*----------------------------------------------------------------------

* The sampling flop's slave is the gate's latch. It opens on clk_p, one
* stage after clk_b has closed the gate, and holds while clk is high, so
* gclk has no runt. A metastable sample has the clock low time (62.5 ns)
* to resolve before it can open the gate.
xgate_na  gclk      clk_b     vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgate_nb  gclk      sample_b  vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgate_pa  gate_x    sample_b  vdd     vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30  $ series pair, drives 24 gates
xgate_pb  gclk      clk_b     gate_x  vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30  $ series pair, drives 24 gates
xgclkb_n  gclk_b    gclk      vss     vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xgclkb_p  gclk_b    gclk      vdd     vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
* wire load
cw_gclk   gclk      vss 5f
* wire load
cw_gclk_b gclk_b    vss 5f

*----------------------------------------------------------------------
* Johnson counter
*----------------------------------------------------------------------
xcount_a  vdd vss count_b_b gclk gclk_b count_a count_a_b flop
xcount_b  vdd vss count_a   gclk gclk_b count_b count_b_b flop

* next edge belongs to modules 0 and 2 (even) or 1 and 3 (odd)
xeven_na1 even_edge count_a   even_xa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeven_na2 even_xa   count_b_b vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeven_nb1 even_edge count_a_b even_xb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeven_nb2 even_xb   count_b   vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeven_pa1 even_xp   count_a   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeven_pa2 even_xp   count_b_b vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeven_pb1 even_edge count_a_b even_xp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeven_pb2 even_edge count_b   even_xp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xodd_n    odd_edge  even_edge vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xodd_p    odd_edge  even_edge vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*----------------------------------------------------------------------
* module clocks
*----------------------------------------------------------------------

* A module flop steps on every second gated edge, so no phase is shorter
* than 250 ns. en0..en3 are not sampled, because they are static register
* outputs of the test mode.
xhold0    vdd vss en0 even_edge gclk gclk_b hold0 hold0_b flop_toggle
xhold1    vdd vss en1 odd_edge  gclk gclk_b hold1 hold1_b flop_toggle
xhold2    vdd vss en2 even_edge gclk gclk_b hold2 hold2_b flop_toggle
xhold3    vdd vss en3 odd_edge  gclk gclk_b hold3 hold3_b flop_toggle

* drivers, about 1 ns edge into 16 fF
xck0_n    ck0       hold0_b   vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xck0_p    ck0       hold0_b   vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xck1_n    ck1       hold1_b   vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xck1_p    ck1       hold1_b   vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xck2_n    ck2       hold2_b   vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xck2_p    ck2       hold2_b   vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xck3_n    ck3       hold3_b   vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xck3_p    ck3       hold3_b   vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends clkgen
