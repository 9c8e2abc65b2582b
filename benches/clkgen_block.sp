* clkgen_block.sp  module clock phases, gating and idle current
*----------------------------------------------------------------------

*----------------------------------------------------------------------
* supplies
*----------------------------------------------------------------------

* the loads have their own rail, so vmeas sees clkgen alone
vsup   vdd  0    {vdd}
vmeas  vdd  vddc 0
vload  vddl 0    {vdd}

*----------------------------------------------------------------------
* stimulus
*----------------------------------------------------------------------

* 8 MHz clock, rising edges at 50.5 + 125k ns and falling at 113 + 125k ns
vclk   clk_src 0 pulse(0 {vdd} 50n 1n 1n 61.5n 125n)
rclk   clk_src clk 500

* pump_on pattern
* Each edge is placed against a clock edge: a fall 2 ns after a falling edge
* (longest latency), edges 1.5 ns either side of rising and falling edges, high
* pulses of 125, 60, 10 and 2 ns over falling edges, a 40 ns pulse between them,
* and low pulses of 125 and 3 ns. From 9.8 us every rise finds the counter
* stopped and comes 1.5 ns after a rising edge, 1.5 ns after a falling edge,
* or 0.5 ns either side of a falling edge.
vpump  pump_src 0 pwl(
+ 0n       {vdd}  1989.5n {vdd}  1990.5n 0
+ 4048.5n  0      4049.5n {vdd}
+ 4551.5n  {vdd}  4552.5n 0
+ 5111n    0      5112n   {vdd}
+ 5614n    {vdd}  5615n   0
+ 5999.5n  0      6000.5n {vdd}  6124.5n {vdd}  6125.5n 0
+ 6589.5n  0      6590.5n {vdd}  6649.5n {vdd}  6650.5n 0
+ 7107.5n  0      7108.5n {vdd}  7117.5n {vdd}  7118.5n 0
+ 7611.5n  0      7612.5n {vdd}  7613.5n {vdd}  7614.5n 0
+ 8129.5n  0      8130.5n {vdd}  8169.5n {vdd}  8170.5n 0
+ 8299.5n  0      8300.5n {vdd}
+ 8849.5n  {vdd}  8850.5n 0      8974.5n 0      8975.5n {vdd}
+ 9361.5n  {vdd}  9362.5n 0      9364.5n 0      9365.5n {vdd}
+ 9799.5n  {vdd}  9800.5n 0
+ 9926.5n  0      9927.5n {vdd}  10079.5n {vdd} 10080.5n 0
+ 10239n   0      10240n  {vdd}  10399.5n {vdd} 10400.5n 0
+ 10612n   0      10613n  {vdd}  10704.5n {vdd} 10705.5n 0
+ 10863n   0      10864n  {vdd}  11079.5n {vdd} 11080.5n 0)
rpump  pump_src pump_on 1k

* test mode from 11.5 us: force high, module 0 alone
vforce force_src 0 pwl(0 0 11499.5n 0 11500.5n {vdd})
ven0   en0_src   0 {vdd}
ven1   en1_src   0 pwl(0 {vdd} 11499.5n {vdd} 11500.5n 0)
ven2   en2_src   0 pwl(0 {vdd} 11499.5n {vdd} 11500.5n 0)
ven3   en3_src   0 pwl(0 {vdd} 11499.5n {vdd} 11500.5n 0)
rforce force_src force 1k
ren0   en0_src   en0   1k
ren1   en1_src   en1   1k
ren2   en2_src   en2   1k
ren3   en3_src   en3   1k

*----------------------------------------------------------------------
* clock generator and its loads
*----------------------------------------------------------------------

xdut vddc 0 clk pump_on force en0 en1 en2 en3 ck0 ck1 ck2 ck3 clkgen

* phase generator input of each module
xl0n p0 ck0 0    0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl0p p0 ck0 vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1n p1 ck1 0    0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1p p1 ck1 vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2n p2 ck2 0    0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2p p2 ck2 vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3n p3 ck3 0    0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3p p3 ck3 vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cp0 p0 0 5f
cp1 p1 0 5f
cp2 p2 0 5f
cp3 p3 0 5f

* route to each module
cw0 ck0 0 10f
cw1 ck1 0 10f
cw2 ck2 0 10f
cw3 ck3 0 10f

* start in state 00 with every module running in phase
.ic v(xdut.xsample.m)=0          v(xdut.sample_b)=0      v(xdut.sample)={vdd}
.ic v(xdut.xcount_a.m)={vdd}     v(xdut.count_a)=0       v(xdut.count_a_b)={vdd}
.ic v(xdut.xcount_b.m)=0         v(xdut.count_b)=0       v(xdut.count_b_b)={vdd}
.ic v(xdut.xhold0.xflop.m)={vdd} v(xdut.hold0)=0         v(xdut.hold0_b)={vdd}
.ic v(xdut.xhold1.xflop.m)=0     v(xdut.hold1)=0         v(xdut.hold1_b)={vdd}
.ic v(xdut.xhold2.xflop.m)=0     v(xdut.hold2)={vdd}     v(xdut.hold2_b)=0
.ic v(xdut.xhold3.xflop.m)={vdd} v(xdut.hold3)={vdd}     v(xdut.hold3_b)=0

* A tighter truncation tolerance keeps the steps short at the clock edges,
* where the phase and spacing figures are read to a few picoseconds.
.options trtol=1
.tran 5n 13.5u

.control
save v(vdd) v(ck0) v(ck1) v(ck2) v(ck3) v(xdut.sample_b) i(vmeas)
run
let half = 0.5*mean(v(vdd))
let npoints = length(time)
let later = time[1,npoints-1]

* shortest phase and last edge after the long pump_on fall
let shortest = 1
let last_edge = 0
foreach node ck0 ck1 ck2 ck3
  let high = v($node) gt half
  let flips = abs(high[1,npoints-1] - high[0,npoints-2])
  let count = mean(flips)*length(flips)
  let n = 1
  let previous = 0
  while n le count
    meas tran edge when v($node)=half cross=$&n > /dev/null
    if n gt 1
      let phase = edge - previous
      if phase lt shortest
        let shortest = phase
      end
    end
    if edge gt 1990n
      if edge lt 4049n
        if edge gt last_edge
          let last_edge = edge
        end
      end
    end
    let previous = edge
    let n = n + 1
  end
end
let min_phase = shortest*1e9
echo "min_phase_ns = $&min_phase"
let latency = (last_edge - 1990n)*1e9
echo "latency_ns = $&latency"

* edge spacing, free running
meas tran rise0 when v(ck0)=half rise=1 td=1000n > /dev/null
meas tran rise1 when v(ck1)=half rise=1 td=1000n > /dev/null
meas tran rise2 when v(ck2)=half rise=1 td=1000n > /dev/null
meas tran rise3 when v(ck3)=half rise=1 td=1000n > /dev/null
meas tran rise4 when v(ck0)=half rise=2 td=1000n > /dev/null
let steps = vector(4)
let steps[0] = rise1 - rise0
let steps[1] = rise2 - rise1
let steps[2] = rise3 - rise2
let steps[3] = rise4 - rise3
let spacing = vecmin(steps)*1e9
let spacing_max = vecmax(steps)*1e9
echo "spacing_ns = $&spacing"
echo "spacing_max_ns = $&spacing_max"

* resolution time left to the sampling flop, falling edge at 4113 ns, the
* gate takes the sample at the rising edge at 4175.5 ns
meas tran settled when v(xdut.sample_b)=half cross=1 td=4113n > /dev/null
let resolve = (4175.5n - settled)*1e9
echo "resolve_ns = $&resolve"

* phase order, every module in turn after each pause
* Each module edge must copy the level of the module a quarter period
* ahead (ck3 for ck0, ck0 for ck1, ck1 for ck2, ck2 for ck3).
let before = later lt 11500n
let h0 = v(ck0) gt half
let h1 = v(ck1) gt half
let h2 = v(ck2) gt half
let h3 = v(ck3) gt half
let e0 = abs(h0[1,npoints-1] - h0[0,npoints-2])*(h0[1,npoints-1] ne h3[1,npoints-1])
let e1 = abs(h1[1,npoints-1] - h1[0,npoints-2])*(h1[1,npoints-1] ne h0[1,npoints-1])
let e2 = abs(h2[1,npoints-1] - h2[0,npoints-2])*(h2[1,npoints-1] ne h1[1,npoints-1])
let e3 = abs(h3[1,npoints-1] - h3[0,npoints-2])*(h3[1,npoints-1] ne h2[1,npoints-1])
let wrong = (e0 + e1 + e2 + e3)*before
let order_errors = mean(wrong)*length(wrong)
echo "order_errors = $&order_errors"

* supply current, every module gated, eight whole clock periods
meas tran gated avg i(vmeas) from=2550.5n to=3550.5n > /dev/null
let gated_ua = gated*1e6
echo "gated_ua = $&gated_ua"

* test mode, module 0 alone
let window = later gt 11500n
let others = 0
foreach node ck1 ck2 ck3
  let high = v($node) gt half
  let flips = abs(high[1,npoints-1] - high[0,npoints-2])*window
  let others = others + mean(flips)*length(flips)
end
let high = v(ck0) gt half
let flips = abs(high[1,npoints-1] - high[0,npoints-2])*window
let forced = mean(flips)*length(flips)
echo "other_edges = $&others"
echo "forced_edges = $&forced"
.endc
.end
