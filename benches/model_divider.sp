* model_divider.sp  divider string and bleed at the 4.5 V code
*----------------------------------------------------------------------
* Each string is held at 4.5 V, so that its source gives the model's
* R_DIV and R_BLEED at the corner. Its upper nodes get their share of
* out as the operating point's first guess, as in the core's warm start.
vdd   vdd    0 {vdd}
vhi   nhi    0 {vdd}
vlo   nlo    0 0
rhi   nhi    sel_hi 2k
rlo   nlo    sel_lo 2k

xoff  out_off  0 vdd sel_hi sel_hi sel_hi sel_lo sel_lo tap_off  mon_off  divider
xbled out_bled 0 vdd sel_hi sel_hi sel_hi sel_lo sel_hi tap_bled mon_bled divider
voff  hold_off  0 4.5
vbled hold_bled 0 4.5
roff  out_off   hold_off  10
rbled out_bled  hold_bled 10
rmon_off  mon_off  0 1g
rmon_bled mon_bled 0 1g
.nodeset v(xoff.st1)=3.493  v(xoff.st2)=2.487  v(xoff.st3)=1.480  v(xoff.sm)=2.487
.nodeset v(xbled.st1)=3.493 v(xbled.st2)=2.487 v(xbled.st3)=1.480 v(xbled.sm)=2.487

.control
op
let idiv = -i(voff)
let ibled = -i(vbled)
echo "idiv = $&idiv"
echo "ibled = $&ibled"
.endc
.end
