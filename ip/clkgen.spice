*----------------------------------------------------------------------
* clkgen.spice  four-phase gated module clocks from 8 MHz
*----------------------------------------------------------------------
.subckt clkgen vdd vss clk pump_on force en0 en1 en2 en3 ck0 ck1 ck2 ck3

*----------------------------------------------------------------------
* clock input buffer
*----------------------------------------------------------------------

xmclkin_n         clk_b      clk        vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ small load on the clock pad
xmclkin_p         clk_b      clk        vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ small load on the clock pad
xmclkp_n          clk_p      clk_b      vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives 28 TG gates, sub-ns edge
xmclkp_p          clk_p      clk_b      vdd        vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ drives 28 TG gates, sub-ns edge
xmclkn_n          clk_n      clk_p      vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives 28 TG gates, sub-ns edge
xmclkn_p          clk_n      clk_p      vdd        vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ drives 28 TG gates, sub-ns edge
* wire load
cw_clk_p clk_p vss 5f
* wire load
cw_clk_n clk_n vss 5f

*----------------------------------------------------------------------
* pump_on sampling, falling clock edge
*----------------------------------------------------------------------

* request, pump_on or force
* force joins pump_on ahead of the flop, so a test-mode change also moves
* the module clocks through one sampling stage.
xmreq_na          request_b  pump_on    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmreq_nb          request_b  force      vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmreq_pa          req_x      pump_on    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair
xmreq_pb          request_b  force      req_x      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair
xmreqi_n          request    request_b  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmreqi_p          request    request_b  vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* sampling flop
* The master closes on the falling edge and the hold flops take its result
* at the next rising edge, so a metastable sample has the whole clock low
* time (62.5 ns) to resolve.
xmsample_pass_n   sample_m   clk_p      request    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmsample_pass_p   sample_m   clk_n      request    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmsample_minv_n   sample_mb  sample_m   vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmsample_minv_p   sample_mb  sample_m   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmsample_mkeep_n  sample_mf  sample_mb  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmsample_mkeep_p  sample_mf  sample_mb  vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmsample_mhold_n  sample_m   clk_n      sample_mf  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmsample_mhold_p  sample_m   clk_p      sample_mf  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmsample_slave_n  sample_s   clk_n      sample_mb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmsample_slave_p  sample_s   clk_p      sample_mb  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmsample_sinv_n   sample_q   sample_s   vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmsample_sinv_p   sample_q   sample_s   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmsample_skeep_n  sample_sf  sample_q   vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmsample_skeep_p  sample_sf  sample_q   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmsample_shold_n  sample_s   clk_p      sample_sf  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmsample_shold_p  sample_s   clk_n      sample_sf  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
* wire load
cw_sample sample_q vss 2f

*----------------------------------------------------------------------
* Johnson counter
*----------------------------------------------------------------------

* count_a is phase 0, count_b phase 90
xmcount_a_pass_n  count_a_m  clk_n      count_b_s  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmcount_a_pass_p  count_a_m  clk_p      count_b_s  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmcount_a_minv_n  count_a_mb count_a_m  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmcount_a_minv_p  count_a_mb count_a_m  vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmcount_a_mkeep_n count_a_mf count_a_mb vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmcount_a_mkeep_p count_a_mf count_a_mb vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmcount_a_mhold_n count_a_m  clk_p      count_a_mf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmcount_a_mhold_p count_a_m  clk_n      count_a_mf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmcount_a_slave_n count_a_s  clk_p      count_a_mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmcount_a_slave_p count_a_s  clk_n      count_a_mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmcount_a_sinv_n  count_a_q  count_a_s  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmcount_a_sinv_p  count_a_q  count_a_s  vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmcount_a_skeep_n count_a_sf count_a_q  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmcount_a_skeep_p count_a_sf count_a_q  vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmcount_a_shold_n count_a_s  clk_n      count_a_sf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmcount_a_shold_p count_a_s  clk_p      count_a_sf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load

xmcount_b_pass_n  count_b_m  clk_n      count_a_q  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmcount_b_pass_p  count_b_m  clk_p      count_a_q  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmcount_b_minv_n  count_b_mb count_b_m  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmcount_b_minv_p  count_b_mb count_b_m  vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmcount_b_mkeep_n count_b_mf count_b_mb vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmcount_b_mkeep_p count_b_mf count_b_mb vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmcount_b_mhold_n count_b_m  clk_p      count_b_mf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmcount_b_mhold_p count_b_m  clk_n      count_b_mf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmcount_b_slave_n count_b_s  clk_p      count_b_mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmcount_b_slave_p count_b_s  clk_n      count_b_mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmcount_b_sinv_n  count_b_q  count_b_s  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmcount_b_sinv_p  count_b_q  count_b_s  vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmcount_b_skeep_n count_b_sf count_b_q  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmcount_b_skeep_p count_b_sf count_b_q  vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmcount_b_shold_n count_b_s  clk_n      count_b_sf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmcount_b_shold_p count_b_s  clk_p      count_b_sf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load

* next edge belongs to modules 0 and 2 (even) or 1 and 3 (odd)
xmeven_na1        even_edge  count_a_q  even_xa    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, 8 MHz
xmeven_na2        even_xa    count_b_s  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, 8 MHz
xmeven_nb1        even_edge  count_a_s  even_xb    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, 8 MHz
xmeven_nb2        even_xb    count_b_q  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, 8 MHz
xmeven_pa1        even_xp    count_a_q  vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, 8 MHz
xmeven_pa2        even_xp    count_b_s  vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, 8 MHz
xmeven_pb1        even_edge  count_a_s  even_xp    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, 8 MHz
xmeven_pb2        even_edge  count_b_q  even_xp    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, 8 MHz
xmodd_na1         odd_edge   count_a_q  odd_xa     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, 8 MHz
xmodd_na2         odd_xa     count_b_q  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, 8 MHz
xmodd_nb1         odd_edge   count_a_s  odd_xb     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, 8 MHz
xmodd_nb2         odd_xb     count_b_s  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, 8 MHz
xmodd_pa1         odd_xp     count_a_q  vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, 8 MHz
xmodd_pa2         odd_xp     count_b_q  vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, 8 MHz
xmodd_pb1         odd_edge   count_a_s  odd_xp     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, 8 MHz
xmodd_pb2         odd_edge   count_b_s  odd_xp     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, 8 MHz
* wire load
cw_even even_edge vss 2f
* wire load
cw_odd odd_edge vss 2f

*----------------------------------------------------------------------
* module hold flops
*----------------------------------------------------------------------

* step_k is high while module k runs and owns the next rising edge. The mux
* then feeds the flop its own inverse, so ck_k can only change on every
* second clock edge and no phase is shorter than 250 ns. en0..en3 are not
* sampled, because they are static register outputs of the test mode.

* module 0, even edges
xmstep0_na        step0_b    sample_q   step0_x1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep0_nb        step0_x1   en0        step0_x2   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep0_nc        step0_x2   even_edge  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep0_pa        step0_b    sample_q   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep0_pb        step0_b    en0        vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep0_pc        step0_b    even_edge  vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep0i_n        step0      step0_b    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep0i_p        step0      step0_b    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmhold0_tog_n     hold0_d    step0      hold0_s    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmhold0_tog_p     hold0_d    step0_b    hold0_s    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmhold0_keep_n    hold0_d    step0_b    hold0_q    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmhold0_keep_p    hold0_d    step0      hold0_q    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmhold0_pass_n    hold0_m    clk_n      hold0_d    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold0_pass_p    hold0_m    clk_p      hold0_d    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold0_minv_n    hold0_mb   hold0_m    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmhold0_minv_p    hold0_mb   hold0_m    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ balances the rise and fall of ck
xmhold0_mkeep_n   hold0_mf   hold0_mb   vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmhold0_mkeep_p   hold0_mf   hold0_mb   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmhold0_mhold_n   hold0_m    clk_p      hold0_mf   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold0_mhold_p   hold0_m    clk_n      hold0_mf   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold0_slave_n   hold0_s    clk_p      hold0_mb   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold0_slave_p   hold0_s    clk_n      hold0_mb   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold0_sinv_n    hold0_q    hold0_s    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmhold0_sinv_p    hold0_q    hold0_s    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmhold0_skeep_n   hold0_sf   hold0_q    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmhold0_skeep_p   hold0_sf   hold0_q    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmhold0_shold_n   hold0_s    clk_n      hold0_sf   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold0_shold_p   hold0_s    clk_p      hold0_sf   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold0_out_n     ck0        hold0_s    vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ about 1 ns edge into 16 fF
xmhold0_out_p     ck0        hold0_s    vdd        vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ about 1 ns edge into 16 fF

* module 1, odd edges
xmstep1_na        step1_b    sample_q   step1_x1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep1_nb        step1_x1   en1        step1_x2   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep1_nc        step1_x2   odd_edge   vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep1_pa        step1_b    sample_q   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep1_pb        step1_b    en1        vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep1_pc        step1_b    odd_edge   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep1i_n        step1      step1_b    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep1i_p        step1      step1_b    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmhold1_tog_n     hold1_d    step1      hold1_s    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmhold1_tog_p     hold1_d    step1_b    hold1_s    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmhold1_keep_n    hold1_d    step1_b    hold1_q    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmhold1_keep_p    hold1_d    step1      hold1_q    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmhold1_pass_n    hold1_m    clk_n      hold1_d    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold1_pass_p    hold1_m    clk_p      hold1_d    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold1_minv_n    hold1_mb   hold1_m    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmhold1_minv_p    hold1_mb   hold1_m    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ balances the rise and fall of ck
xmhold1_mkeep_n   hold1_mf   hold1_mb   vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmhold1_mkeep_p   hold1_mf   hold1_mb   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmhold1_mhold_n   hold1_m    clk_p      hold1_mf   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold1_mhold_p   hold1_m    clk_n      hold1_mf   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold1_slave_n   hold1_s    clk_p      hold1_mb   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold1_slave_p   hold1_s    clk_n      hold1_mb   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold1_sinv_n    hold1_q    hold1_s    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmhold1_sinv_p    hold1_q    hold1_s    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmhold1_skeep_n   hold1_sf   hold1_q    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmhold1_skeep_p   hold1_sf   hold1_q    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmhold1_shold_n   hold1_s    clk_n      hold1_sf   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold1_shold_p   hold1_s    clk_p      hold1_sf   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold1_out_n     ck1        hold1_s    vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ about 1 ns edge into 16 fF
xmhold1_out_p     ck1        hold1_s    vdd        vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ about 1 ns edge into 16 fF

* module 2, even edges
xmstep2_na        step2_b    sample_q   step2_x1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep2_nb        step2_x1   en2        step2_x2   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep2_nc        step2_x2   even_edge  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep2_pa        step2_b    sample_q   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep2_pb        step2_b    en2        vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep2_pc        step2_b    even_edge  vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep2i_n        step2      step2_b    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep2i_p        step2      step2_b    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmhold2_tog_n     hold2_d    step2      hold2_s    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmhold2_tog_p     hold2_d    step2_b    hold2_s    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmhold2_keep_n    hold2_d    step2_b    hold2_q    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmhold2_keep_p    hold2_d    step2      hold2_q    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmhold2_pass_n    hold2_m    clk_n      hold2_d    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold2_pass_p    hold2_m    clk_p      hold2_d    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold2_minv_n    hold2_mb   hold2_m    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmhold2_minv_p    hold2_mb   hold2_m    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ balances the rise and fall of ck
xmhold2_mkeep_n   hold2_mf   hold2_mb   vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmhold2_mkeep_p   hold2_mf   hold2_mb   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmhold2_mhold_n   hold2_m    clk_p      hold2_mf   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold2_mhold_p   hold2_m    clk_n      hold2_mf   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold2_slave_n   hold2_s    clk_p      hold2_mb   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold2_slave_p   hold2_s    clk_n      hold2_mb   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold2_sinv_n    hold2_q    hold2_s    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmhold2_sinv_p    hold2_q    hold2_s    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmhold2_skeep_n   hold2_sf   hold2_q    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmhold2_skeep_p   hold2_sf   hold2_q    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmhold2_shold_n   hold2_s    clk_n      hold2_sf   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold2_shold_p   hold2_s    clk_p      hold2_sf   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold2_out_n     ck2        hold2_s    vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ about 1 ns edge into 16 fF
xmhold2_out_p     ck2        hold2_s    vdd        vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ about 1 ns edge into 16 fF

* module 3, odd edges
xmstep3_na        step3_b    sample_q   step3_x1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep3_nb        step3_x1   en3        step3_x2   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep3_nc        step3_x2   odd_edge   vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep3_pa        step3_b    sample_q   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep3_pb        step3_b    en3        vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep3_pc        step3_b    odd_edge   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep3i_n        step3      step3_b    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmstep3i_p        step3      step3_b    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmhold3_tog_n     hold3_d    step3      hold3_s    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmhold3_tog_p     hold3_d    step3_b    hold3_s    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmhold3_keep_n    hold3_d    step3_b    hold3_q    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmhold3_keep_p    hold3_d    step3      hold3_q    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xmhold3_pass_n    hold3_m    clk_n      hold3_d    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold3_pass_p    hold3_m    clk_p      hold3_d    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold3_minv_n    hold3_mb   hold3_m    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmhold3_minv_p    hold3_mb   hold3_m    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ balances the rise and fall of ck
xmhold3_mkeep_n   hold3_mf   hold3_mb   vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmhold3_mkeep_p   hold3_mf   hold3_mb   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmhold3_mhold_n   hold3_m    clk_p      hold3_mf   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold3_mhold_p   hold3_m    clk_n      hold3_mf   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold3_slave_n   hold3_s    clk_p      hold3_mb   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold3_slave_p   hold3_s    clk_n      hold3_mb   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold3_sinv_n    hold3_q    hold3_s    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmhold3_sinv_p    hold3_q    hold3_s    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, idle current
xmhold3_skeep_n   hold3_sf   hold3_q    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmhold3_skeep_p   hold3_sf   hold3_q    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
xmhold3_shold_n   hold3_s    clk_n      hold3_sf   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold3_shold_p   hold3_s    clk_p      hold3_sf   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, clock load
xmhold3_out_n     ck3        hold3_s    vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ about 1 ns edge into 16 fF
xmhold3_out_p     ck3        hold3_s    vdd        vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ about 1 ns edge into 16 fF

.ends clkgen
