*----------------------------------------------------------------------
* clkgen_start.inc  defined start of the clkgen flops
*----------------------------------------------------------------------
.ic v(xcore.xclk.count_a_q)=0    v(xcore.xclk.count_a_s)={vdd}
.ic v(xcore.xclk.count_b_q)=0    v(xcore.xclk.count_b_s)={vdd}
.ic v(xcore.xclk.hold0_q)=0      v(xcore.xclk.hold0_s)={vdd}
.ic v(xcore.xclk.hold1_q)=0      v(xcore.xclk.hold1_s)={vdd}
.ic v(xcore.xclk.hold2_q)={vdd}  v(xcore.xclk.hold2_s)=0
.ic v(xcore.xclk.hold3_q)={vdd}  v(xcore.xclk.hold3_s)=0
.ic v(xcore.xclk.sample_m)=0     v(xcore.xclk.sample_q)=0  v(xcore.xclk.sample_s)={vdd}
