*----------------------------------------------------------------------
* clkgen_start.inc  defined start of the clkgen flops
*----------------------------------------------------------------------
* pause of pulse skipping: request sampled low, gate shut, counter in
* state 00, ck0 and ck1 low, ck2 and ck3 high
.ic v(xcore.xclk.xsample.m)={vdd}      v(xcore.xclk.sample_b)={vdd}  v(xcore.xclk.sample)=0
.ic v(xcore.xclk.xcount_a.m)={vdd}     v(xcore.xclk.count_a)=0       v(xcore.xclk.count_a_b)={vdd}
.ic v(xcore.xclk.xcount_b.m)=0         v(xcore.xclk.count_b)=0       v(xcore.xclk.count_b_b)={vdd}
.ic v(xcore.xclk.xhold0.xflop.m)={vdd} v(xcore.xclk.hold0)=0         v(xcore.xclk.hold0_b)={vdd}
.ic v(xcore.xclk.xhold1.xflop.m)=0     v(xcore.xclk.hold1)=0         v(xcore.xclk.hold1_b)={vdd}
.ic v(xcore.xclk.xhold2.xflop.m)=0     v(xcore.xclk.hold2)={vdd}     v(xcore.xclk.hold2_b)=0
.ic v(xcore.xclk.xhold3.xflop.m)={vdd} v(xcore.xclk.hold3)={vdd}     v(xcore.xclk.hold3_b)=0
