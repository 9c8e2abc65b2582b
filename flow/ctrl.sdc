#----------------------------------------------------------------------
# ctrl.sdc  test-mode clock, tester ports and derate
#----------------------------------------------------------------------
current_design ctrl

#----------------------------------------------------------------------
# tester clock, 10 MHz
#----------------------------------------------------------------------
set period 100.0
create_clock -name tm_clk -period $period [get_ports tm_clk]
set_clock_uncertainty 0.25 [get_clocks tm_clk]

#----------------------------------------------------------------------
# ports
#----------------------------------------------------------------------
# The tester moves tm_en, tm_sdi and rst_n on the falling tm_clk edge.
# The outputs feed clkgen's sampling flops and the divider's switches,
# which see them as static levels, so a fifth of the period is kept.
set tester_inputs [get_ports {rst_n tm_en tm_sdi}]
set_input_delay  [expr {$period * 0.5}] -clock tm_clk $tester_inputs
set_output_delay [expr {$period * 0.2}] -clock tm_clk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $tester_inputs
set_load 0.01 [all_outputs]

#----------------------------------------------------------------------
# on-chip variation
#----------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
