*----------------------------------------------------------------------
* core_harness.inc  supply, clock, reference and control pins
*----------------------------------------------------------------------
* The deck includes boost_core ahead of this file, from ip/ or, for a
* pair balance, the sensed copy in benches/.

* defaults, a deck may override them after the include
.param code      = 7
.param force_lvl = 0
.param en_lvl    = 1
.param monen_lvl = 0
.param bleed_lvl = 0
.param vstart    = {vdd}
.param tramp     = 1n
.param fclk      = 8meg

.param sel0_lvl = {code - 2*floor(code/2)}
.param sel1_lvl = {floor(code/2) - 2*floor(code/4)}
.param sel2_lvl = {floor(code/4)}

*----------------------------------------------------------------------
* supply
*----------------------------------------------------------------------
* The cell and its wiring give about 2 Ohm. The supply holds its value
* from the operating point on, unless a deck ramps it from vstart.
vsup vsrc 0 pwl(0 {vstart} {tramp} {vdd})
rsup vsrc vdd 2

*----------------------------------------------------------------------
* clock and reference
*----------------------------------------------------------------------
vclk cksrc 0 pulse(0 {vdd} {0.25/fclk} 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk cksrc clk 200
vrefs vrefsrc 0 {vref}
rref vrefsrc vref 10k

*----------------------------------------------------------------------
* static control pins
*----------------------------------------------------------------------
* Register outputs of the test-mode logic hold these pins still during a
* run, so each is a level behind the output resistance of a small driver.
vsel0  nsel0  0 {sel0_lvl*vdd}
vsel1  nsel1  0 {sel1_lvl*vdd}
vsel2  nsel2  0 {sel2_lvl*vdd}
vforce nforce 0 {force_lvl*vdd}
ven    nen    0 {en_lvl*vdd}
vmonen nmonen 0 {monen_lvl*vdd}
vbleed nbleed 0 {bleed_lvl*vdd}
rsel0  nsel0  sel0  2k
rsel1  nsel1  sel1  2k
rsel2  nsel2  sel2  2k
rforce nforce force 2k
ren0   nen    en0   2k
ren1   nen    en1   2k
ren2   nen    en2   2k
ren3   nen    en3   2k
rmonen nmonen monen 2k
rbleed nbleed bleed 2k

*----------------------------------------------------------------------
* the IP
*----------------------------------------------------------------------
xcore vdd 0 clk vref sel0 sel1 sel2 force en0 en1 en2 en3 monen bleed mon out
+ boost_core

* tester input on the monitor pin
rmon mon 0 1g
cmon mon 0 10p
