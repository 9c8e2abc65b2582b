*----------------------------------------------------------------------
* sensed_core.inc  boost_core with a sense source on each module
*----------------------------------------------------------------------
* The wiring must stay equal to ip/boost_core.spice apart from the
* sources, which tests/test_pairs.py checks.
.subckt boost_core vdd vss clk vref sel0 sel1 sel2 force en0 en1 en2 en3
+ monen bleed mon out

*----------------------------------------------------------------------
* clocks
*----------------------------------------------------------------------
xclk vdd vss clk pump_on force en0 en1 en2 en3 ck0 ck1 ck2 ck3 clkgen
* wire load
cck0 ck0 vss 20f
* wire load
cck1 ck1 vss 20f
* wire load
cck2 ck2 vss 20f
* wire load
cck3 ck3 vss 20f

*----------------------------------------------------------------------
* pump modules
*----------------------------------------------------------------------
xpm0 vdd vss ck0 out0 pump_module
xpm1 vdd vss ck1 out1 pump_module
xpm2 vdd vss ck2 out2 pump_module
xpm3 vdd vss ck3 out3 pump_module

* 0 V sources, one a module, for the pair balance
vsense0 out0 out 0
vsense1 out1 out 0
vsense2 out2 out 0
vsense3 out3 out 0

* wire load, output bus joining the four modules and the pad
cout out vss 250f

*----------------------------------------------------------------------
* regulation loop
*----------------------------------------------------------------------
xdiv out vss vdd sel0 sel1 sel2 monen bleed tap mon divider
xbias vdd vss pbias bias
* wire load
cpbias pbias vss 5f
xcmp vdd vss vref tap pbias pump_on comparator
* wire load
cpon pump_on vss 10f
* wire load
cvref vref vss 20f
.ends boost_core
