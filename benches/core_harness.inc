*----------------------------------------------------------------------
* core_harness.inc  supply, clock, reference and control drivers
*----------------------------------------------------------------------
.include $ROOT/ip/boost_core.spice

* defaults, a deck may override them after the include
.param code      = 7
.param force_lvl = 0
.param en_lvl    = 1
.param monen_lvl = 0
.param bleed_lvl = 0
.param tramp     = 1n
.param fclk      = 8meg

.param sel0_lvl = {code - 2*floor(code/2)}
.param sel1_lvl = {floor(code/2) - 2*floor(code/4)}
.param sel2_lvl = {floor(code/4)}

*----------------------------------------------------------------------
* supply
*----------------------------------------------------------------------
* The cell and its wiring give about 2 Ohm. Bench drivers have their
* own supply, so vsup carries the IP alone.
vsup vsrc 0 pwl(0 0 {tramp} {vdd})
rsup vsrc vdd 2
vdrv vd 0 {vdd}

*----------------------------------------------------------------------
* clock and reference
*----------------------------------------------------------------------
vclk cksrc 0 pulse(0 {vdd} {0.25/fclk} 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk cksrc clk 200
vrefs vrefsrc 0 {vref}
rref vrefsrc vref 10k

*----------------------------------------------------------------------
* control pins, each through a two-inverter driver
*----------------------------------------------------------------------
.subckt ctl_drv a y vd
xn1 ab a 0 0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 ab a vd vd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 y ab 0 0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 y ab vd vd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ctl_drv

vls0 ls0 0 {sel0_lvl*vdd}
vls1 ls1 0 {sel1_lvl*vdd}
vls2 ls2 0 {sel2_lvl*vdd}
vlfo lfo 0 {force_lvl*vdd}
vlen len 0 {en_lvl*vdd}
vlmo lmo 0 {monen_lvl*vdd}
vlbl lbl 0 {bleed_lvl*vdd}
xds0 ls0 sel0  vd ctl_drv
xds1 ls1 sel1  vd ctl_drv
xds2 ls2 sel2  vd ctl_drv
xdfo lfo force vd ctl_drv
xde0 len en0   vd ctl_drv
xde1 len en1   vd ctl_drv
xde2 len en2   vd ctl_drv
xde3 len en3   vd ctl_drv
xdmo lmo monen vd ctl_drv
xdbl lbl bleed vd ctl_drv

*----------------------------------------------------------------------
* the IP
*----------------------------------------------------------------------
xcore vdd 0 clk vref sel0 sel1 sel2 force en0 en1 en2 en3 monen bleed mon out
+ boost_core

* tester input on the monitor pin
rmon mon 0 1g
cmon mon 0 10p
