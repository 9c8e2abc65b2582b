* comparator_block.sp  comparator thresholds, delays and supply current
*----------------------------------------------------------------------

*----------------------------------------------------------------------
* Ramp shape
*----------------------------------------------------------------------
* The first pass rises at 8 mV/us and falls at 1 mV/us. The second and
* third passes repeat the shape with ever slower windows around the
* crossings of the pass before, and the third gives the static thresholds.
.param low      = {vref-0.01}
.param high     = {vref+0.01}
.param rise_lo  = {vref-0.009}
.param rise_hi  = {vref+0.009}
.param fall_hi  = {vref+0.009}
.param fall_lo  = {vref-0.01}
.param rate_up  = 8e3
.param rate_dn  = 1e3
.param fast     = 8e3
.param t1       = 4u
.param t2       = {t1+(rise_lo-low)/fast}
.param t3       = {t2+(rise_hi-rise_lo)/rate_up}
.param t4       = {t3+(high-rise_hi)/fast}
.param t5       = {t4+2u}
.param t6       = {t5+(high-fall_hi)/fast}
.param t7       = {t6+(fall_hi-fall_lo)/rate_dn}

*----------------------------------------------------------------------
* Supplies and bias
*----------------------------------------------------------------------
* The bias has its own source, so supply_ua is the comparator alone.
vsupply  vdd      0      {vdd}
vbias    vdd_bias 0      {vdd}
xbias    vdd_bias 0      pbias bias

*----------------------------------------------------------------------
* Inputs
*----------------------------------------------------------------------
vref     ref      0      {vref}
rref     ref      inp    10k
* The tap is a 1.1 MOhm divider with a speed-up capacitor, which looks
* like about 100 kOhm at the ramp frequencies.
vtap     tap      0      ac 1 pwl(0 {low} {t1} {low} {t2} {rise_lo} {t3} {rise_hi} {t4} {high} {t5} {high} {t6} {fall_hi} {t7} {fall_lo})
rtap     tap      inn    100k

*----------------------------------------------------------------------
* Comparator and the clkgen sampling input
*----------------------------------------------------------------------
xdut     vdd 0 inp inn pbias out comparator
xflop_n  flop out 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xflop_p  flop out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wire load
cout     out      0      5f

.tran 5n {t7}

.control
save v(inn) v(inp) v(tap) v(out) v(vdd) v(xdut.tail) i(vsupply)

*----------------------------------------------------------------------
* Fast pass
*----------------------------------------------------------------------
run
let half = 0.5*v(vdd)
meas tran t_out_fall when v(out)=half fall=1
meas tran t_out_rise when v(out)=half rise=1 from=t_out_fall
meas tran up_seen find v(inn) at=t_out_fall
meas tran lo_seen find v(inn) at=t_out_rise
meas tran supply avg i(vsupply) from=3u to=4u
meas tran vdd_v find v(vdd) at=3u
let kick_at = t_out_fall - 20n
let kick_to = t_out_fall + 300n
let kick = abs(v(inn) - v(tap))
meas tran kick_v max kick from=kick_at to=kick_to
setplot tran1

*----------------------------------------------------------------------
* Slow pass
*----------------------------------------------------------------------
* The window starts 5 mV under the fast crossing, which stays below the
* static threshold while the rising delay is under 600 ns.
let rise_lo_v = up_seen - 5m
let rise_hi_v = up_seen + 1m
let fall_hi_v = lo_seen + 2m
let fall_lo_v = lo_seen - 1m
alterparam rise_lo = $&rise_lo_v
alterparam rise_hi = $&rise_hi_v
alterparam fall_hi = $&fall_hi_v
alterparam fall_lo = $&fall_lo_v
alterparam rate_up = 50
alterparam rate_dn = 50
reset
run
let half = 0.5*v(vdd)
meas tran t_up when v(out)=half fall=1
meas tran t_lo when v(out)=half rise=1 from=t_up
meas tran up_static find v(inn) at=t_up
meas tran lo_static find v(inn) at=t_lo
meas tran tail_v find v(xdut.tail) at=t_up
setplot tran1

*----------------------------------------------------------------------
* Static pass
*----------------------------------------------------------------------
* At 50 mV/ms the gain node still lags, which puts each threshold up to
* 0.15 mV late at 105 C. A third pass at 5 mV/ms over 0.55 mV windows
* just inside the second pass's crossings gives the static thresholds.
let rise_lo_v = tran2.up_static - 0.5m
let rise_hi_v = tran2.up_static + 0.05m
let fall_hi_v = tran2.lo_static + 0.5m
let fall_lo_v = tran2.lo_static - 0.05m
alterparam rise_lo = $&rise_lo_v
alterparam rise_hi = $&rise_hi_v
alterparam fall_hi = $&fall_hi_v
alterparam fall_lo = $&fall_lo_v
alterparam rate_up = 5
alterparam rate_dn = 5
reset
run
let half = 0.5*v(vdd)
meas tran t_up when v(out)=half fall=1
meas tran t_lo when v(out)=half rise=1 from=t_up
meas tran up_static find v(inn) at=t_up
meas tran lo_static find v(inn) at=t_lo

*----------------------------------------------------------------------
* Delays from the static crossings
*----------------------------------------------------------------------
setplot tran1
meas tran t_cross_up when v(inn)=tran3.up_static rise=1
meas tran t_cross_lo when v(inn)=tran3.lo_static fall=1 from=t_out_fall
let delay_rise_ns  = (t_out_fall - t_cross_up)*1e9
let delay_fall_ns  = (t_out_rise - t_cross_lo)*1e9
let hyst_mv        = (tran3.up_static - tran3.lo_static)*1e3
let offset_mv      = ((tran3.up_static + tran3.lo_static)/2 - tran3.v(inp)[0])*1e3
let tail_vsd_mv    = (vdd_v - tran2.tail_v)*1e3
let supply_ua      = -supply*1e6

echo "tail_vsd_mv = $&tail_vsd_mv"
echo "hyst_mv = $&hyst_mv"
echo "offset_mv = $&offset_mv"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "supply_ua = $&supply_ua"
let kick_mv = kick_v*1e3
echo "kick_mv = $&kick_mv"

*----------------------------------------------------------------------
* Output edges
*----------------------------------------------------------------------
* Each pass holds two crossings, so out must pass each of its 10% and
* 90% levels exactly twice, and within 10 ns from one to the other. A
* runt or an extra edge adds two level passes, and each counts as one
* glitch, as does an edge slower than 10 ns.
set edge_worst = 0
set glitch_sum = 0
foreach pass tran1 tran2 tran3
  setplot $pass
  let lo = 0.1*v(vdd)[0]
  let hi = 0.9*v(vdd)[0]
  let n  = length(v(out))
  let now  = v(out)[1,n-1]
  let then = v(out)[0,n-2]
  let passes = mean(((now ge lo) and (then lt lo)) or ((now lt lo) and (then ge lo)))*(n-1)
  let passes = passes + mean(((now ge hi) and (then lt hi)) or ((now lt hi) and (then ge hi)))*(n-1)
  meas tran fall_top   when v(out)=hi fall=1
  meas tran fall_foot  when v(out)=lo fall=1
  meas tran rise_foot  when v(out)=lo rise=1
  meas tran rise_top   when v(out)=hi rise=1
  meas tran last_top   when v(out)=hi fall=last
  meas tran last_foot  when v(out)=lo rise=last
  let fall_first = abs(fall_foot - fall_top)
  let rise_first = abs(rise_top - rise_foot)
  let fall_last  = abs(fall_foot - last_top)
  let rise_last  = abs(rise_top - last_foot)
  let slowest = max(max(fall_first, rise_first), max(fall_last, rise_last))
  let slow = (fall_first gt 10n) + (rise_first gt 10n)
  let slow = slow + ((fall_last gt 10n) and (last_top ne fall_top))
  let slow = slow + ((rise_last gt 10n) and (last_foot ne rise_foot))
  let extra = floor(abs(passes - 4)/2 + 0.5) + slow
  let edge_worst = max($edge_worst, slowest*1e9)
  let glitch_sum = $glitch_sum + extra
  set edge_worst = "$&edge_worst"
  set glitch_sum = "$&glitch_sum"
end
let edge_ns  = $edge_worst
let glitches = $glitch_sum
echo "edge_ns = $&edge_ns"
echo "glitches = $&glitches"

*----------------------------------------------------------------------
* Input capacitance at inn, output high
*----------------------------------------------------------------------
ac lin 1 100k 100k
let cin_ff = imag((v(tap) - v(inn))/100k/v(inn))/(2*pi*100k)*1e15
echo "cin_ff = $&cin_ff"
.endc
.end
