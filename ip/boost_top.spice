*----------------------------------------------------------------------
* boost_top.spice  boost core with its test-mode logic
*----------------------------------------------------------------------

.include $ROOT/ip/rst_pulldown.spice

.subckt boost_top vdd vss clk vref sel0 sel1 sel2 rst_n tm_clk tm_en tm_sdi
+ mon out params: supply={vdd}

xcore vdd vss clk vref sel0 sel1 sel2 force en0 en1 en2 en3 monen bleed mon out
+ boost_core

*----------------------------------------------------------------------
* test-mode logic
*----------------------------------------------------------------------
* The routed netlist of ctrl runs in Icarus through d_cosim, compiled with
* the kit's cell models into build/flow/ctrl.vvp. As kit transistors its
* 19 flops and their gates hold about 900 MOS, more than the rest of the
* IP, and every timepoint of a run of tens of microseconds would
* evaluate them.
*
* Every pin of ctrl passes one kit buffer, so the tester pins see a real
* gate and the core pins a real driver with its own edges. The bridges
* between them and the logic switch at half the supply. A bench whose
* supply is not the corner's vdd passes its own as supply.
xin_clk   tm_clk   vss vss vdd vdd tm_clk_b  sky130_fd_sc_hd__buf_1
xin_rst   rst_n    vss vss vdd vdd rst_n_b   sky130_fd_sc_hd__buf_1
xin_en    tm_en    vss vss vdd vdd tm_en_b   sky130_fd_sc_hd__buf_1
xin_sdi   tm_sdi   vss vss vdd vdd tm_sdi_b  sky130_fd_sc_hd__buf_1

* An open rst_n holds ctrl in reset.
xpd_rst   rst_n    vss rst_pulldown

actrl_in  [tm_clk_b rst_n_b tm_en_b tm_sdi_b] [d_tm_clk d_rst_n d_tm_en d_tm_sdi] ctrl_in
actrl     [d_tm_clk d_rst_n d_tm_en d_tm_sdi]
+         [d_force d_en3 d_en2 d_en1 d_en0 d_monen d_bleed] ctrl_logic
actrl_out [d_force d_en0 d_en1 d_en2 d_en3 d_monen d_bleed]
+         [force_l en0_l en1_l en2_l en3_l monen_l bleed_l] ctrl_out

xout_force force_l vss vss vdd vdd force sky130_fd_sc_hd__buf_1
xout_en0   en0_l   vss vss vdd vdd en0   sky130_fd_sc_hd__buf_1
xout_en1   en1_l   vss vss vdd vdd en1   sky130_fd_sc_hd__buf_1
xout_en2   en2_l   vss vss vdd vdd en2   sky130_fd_sc_hd__buf_1
xout_en3   en3_l   vss vss vdd vdd en3   sky130_fd_sc_hd__buf_1
xout_monen monen_l vss vss vdd vdd monen sky130_fd_sc_hd__buf_1
xout_bleed bleed_l vss vss vdd vdd bleed sky130_fd_sc_hd__buf_1

* wire load, ctrl output to its core pin
cw_force force vss 10f
* wire load
cw_en0   en0   vss 10f
* wire load
cw_en1   en1   vss 10f
* wire load
cw_en2   en2   vss 10f
* wire load
cw_en3   en3   vss 10f
* wire load
cw_monen monen vss 10f
* wire load
cw_bleed bleed vss 10f

* build/flow/ctrl.vvp holds the routed netlist inside a wrapper that ties
* its supplies and gives its pins in the order of the RTL, because the
* routed netlist orders its ports by name and d_cosim does not drive its
* supply ports. d_cosim takes a bus with its most significant bit first,
* so en3 comes before en0.
.model ctrl_in    adc_bridge(in_low = {0.5*supply} in_high = {0.5*supply})
.model ctrl_out   dac_bridge(out_low = 0 out_high = {supply} out_undef = 0 t_rise = 0.2n t_fall = 0.2n)
.model ctrl_logic d_cosim(simulation = "ivlng" sim_args = ["$ROOT/build/flow/ctrl.vvp"])
.ends boost_top
