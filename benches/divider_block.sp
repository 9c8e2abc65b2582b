* divider_block.sp  divider ratio, current, tap lag and bleed
*----------------------------------------------------------------------

vsup vdd 0 {vdd}
vout vo 0 4.5
rout vo out 10
vs0 sel0 0 0
vs1 sel1 0 0
vs2 sel2 0 0
vmonen monen 0 0
vbleed bleed 0 0

xdut out 0 vdd sel0 sel1 sel2 monen bleed tap mon divider

* comparator input and tester load
ccomp tap 0 60f
rtest mon 0 1g
ctest mon 0 10p

.control
save v(vdd) v(tap) v(out) @r.xdut.xrt1.rend1[i]
op
let vs = v(vdd)
set vsupply = "$&vs"
set worst = 0
set code = 0
repeat 8
  let b0 = $code % 2
  let b1 = floor($code/2) % 2
  let b2 = floor($code/4)
  let l0 = b0*$vsupply
  let l1 = b1*$vsupply
  let l2 = b2*$vsupply
  alter vs0 dc = $&l0
  alter vs1 dc = $&l1
  alter vs2 dc = $&l2
  op
  let err = 100*(v(tap)/v(out) - 0.4/(3.8 + 0.1*$code))/(0.4/(3.8 + 0.1*$code))
  echo "code $code ratio error $&err %"
  if abs(err) > abs($worst)
    set worst = "$&err"
  end
  let idiv = @r.xdut.xrt1.rend1[i]*1e6
  let next = $code + 1
  set code = "$&next"
end
echo "tap_ratio_err_pct = $worst"
echo "string_ua = $&idiv"
.endc
.end
