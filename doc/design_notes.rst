Design Notes
============

Each design failure met while building the boost supply is kept here with
its cause and its fix. Figures come from the schematic and name the bench
and corner of the run that showed them.

1. Divider ratio 0.22% high
---------------------------

The first divider put 3970 um of res_xhigh_po above the code taps and gave
a tap ratio 0.215% above its setting at every code (divider_block,
tt_1v55_27c). The kit's model scales each element by a substrate voltage
coefficient taken at its r1 terminal, so the long elements near out come
out about 0.2% lower than the short ones near 0.4 V. The four top elements
were lengthened from 992.7 um to 993.64 um each, which leaves 0.006% at
tt_1v55_27c and 0.016% at ff_1v65_105c.

2. Floating node between the speed-up capacitors
------------------------------------------------

Two MIM units in series left their common plate without a DC path, and the
operating point failed with a singular matrix (divider_block, every
corner). The common plate now sits on the string's midpoint, which holds
it at about out/2, so each unit sees at most half of the output. Note 38
replaces that tie with an off PMOS to the same node.

3. Bias start-up device outside its model's range
-------------------------------------------------

The start-up pull-up was first a pfet_01v8 of 0.42 um by 20 um, which
fails the kit's Pclm model check at ss (the sign-off runs hide it, because
they turn model checks off). It is now 0.55 um wide.

4. Slow bias settling at ff, cold
---------------------------------

With a weak start-up pull-down, the mirror current kept moving for 20 us
after the supply ramp at ff_1v65_m40c (bias, settle_us = 20), because the
start-up branch never quite let go. The pull-down that releases it is now
4 um wide and a 25 um2 PMOS capacitor holds pbias, so every corner settles
within 1.7 us (bias, all five corners).

5. Comparator delay and hysteresis from small latch loads
---------------------------------------------------------

The first comparator set its hysteresis with a 5.5% width ratio between
four small weak-inversion NMOS loads. Its delay on the 8 mV/us ramp was
about 450 ns at every corner, the hysteresis fell to 0.39 mV at
ff_1v65_105c, and under mismatch it ranged from 0.02 to 14 mV with an
offset sigma of 3.9 mV (comparator_block, 8 samples at tt_1v55_27c). Loads
large enough to match cannot slew within 250 ns from a tail of a few uA.
The second cut is a preamplifier with a long lvt current-mirror load,
whose hysteresis comes from two series stacks of about 1/40 of the mirror
that the output steers. It gives 1.93 to 2.84 mV of hysteresis, an offset
sigma of 1.3 mV (8 samples) and 166 to 386 ns of delay.

6. Comparator hysteresis lost to charge injection
-------------------------------------------------

Switching the hysteresis device with a transistor in its source dumped the
channel charge into the preamplifier's diode node, and the output flipped
straight back (hysteresis -0.55 mV at tt_1v55_27c). The stacks now conduct
all the time and only their drains are steered.

7. Comparator stuck at ff, hot
------------------------------

Regular-Vt loads under an lvt pair left the pair in triode at
ff_1v65_105c (tail at 0.665 V, load Vgs 0.614 V), and the output never
fell. The mirror and the hysteresis devices are both lvt now.

8. Comparator chatter at ff, hot
--------------------------------

With 13 devices per hysteresis stack the output chattered at
ff_1v65_105c, because the kick-back at the input (2 to 2.7 mV through
100 kOhm) exceeds the hysteresis there and the first stage has little
gain. The stacks went back to 10 devices.

9. Clock phase read short by interpolation
------------------------------------------

The clkgen block bench first printed a shortest phase of 249.38 ns. The
simulator had taken a 0.65 ns step across a clock edge, and linear
interpolation placed the crossing early. The block bench now runs with
trtol = 1.

10. Clock output skew
---------------------

The hold flops' slave node rose slowly through a minimum PMOS, which gave
0.22 ns of rise and fall skew and short low phases. The master inverter's
PMOS of the hold flops was widened to 0.84 um, which took the skew to
0.15 ns. Every flop of ip/flop.spice now uses 1.26 um there (note 27).

11. Charge-switch gate stuck at 0 during start-up
-------------------------------------------------

With lo on vdd and the output NMOS gated from the latch at hi, lsdrv could
not reach lo while hi was still 0, so the charge switches never closed.
A PMOS from lo to the output now holds the output at lo in that state. Its
gate was later moved from hi to the latch's y node, because with hi equal
to lo the output floated to 1.2 V during stack-up and put 4.73 V from t3
to the gate.

12. Pump stalled near 1.2 V
---------------------------

A driver latch clamped to stay above |Vtp| starved the output PMOS while
hi was near vdd. The t1 to b2 switch stayed half on during charge-up and
shorted t1 through b2's bottom switch. The latch now swings from rail to
rail.

13. Driver latch nodes kicked below vss
---------------------------------------

Coupling through the gate capacitance pulled the lsdrv latch nodes 0.55 to
0.6 V below vss at each edge, which put hi + 0.6 V across the latch and
output gates. NMOS keepers hold the low side until the other side has
fallen, and the kick is now about 0.14 V.

14. Phase generator delay nodes past the rails
----------------------------------------------

Bare long-channel delay inverters kicked their nodes 0.3 to 0.46 V past
the rails, which stressed 1.8 V gates to 2.0 to 2.1 V. Each delay is now
one long-channel stage into a small MIM load, followed by 1 um inverters.

15. Rectifier well forward bias
-------------------------------

Under load t3 jumps about 1.3 V above out within 1 to 2 ns, and the
switched well was forward-biased by up to 0.96 V. The well switch on the
t3 side is now 4 um wide, which leaves about 0.6 V in steady operation
and 0.84 V at start-up and at the loaded stack-up edge (pump_block).

16. Regulate run started with an empty divider
----------------------------------------------

The first regulate deck started every node from 0 V except out. The
divider taps took about 4 us to charge through the string, the pumps ran
all that time, and out overshot to 4.65 V (regulate, tt_1v55_27c). The
deck now starts from an operating point with out held at its setting.

17. Ripple window caught the first bursts
-----------------------------------------

Taking the window from the second burst start kept the first bursts, which
start from empty buckets, and printed 75.8 mV of ripple where the steady
cycles show about 37 mV (regulate, tt_1v55_27c). The window now opens at
the first burst start after 8 us.

18. Chatter split a burst into two
----------------------------------

At ff_1v65_105c the comparator output falls and rises again within about
0.7 us inside a burst. The deck's own crossing measures then took a
fragment of one burst as the whole cycle and printed an efficiency of 9.4%
(regulate, ff_1v65_105c, first sign-off run). The figures now come from
meas/bursts.py, which merges runs of pump_on closer than 1 us into one
burst before it picks whole cycles.

19. Ripple at ss, cold (cause corrected in note 21)
---------------------------------------------------

At ss_1v45_m40c the ripple at 20 uA into 2 nF read 99.6 mV against 80 mV
(regulate, first sign-off run), while every other corner gave 40 to 50 mV.
This note first put the miss on the comparator's delay (386 ns on the
8 mV/us ramp) and on chatter inside a burst. Both were real, but neither
caused the figure. Note 21 gives the cause.

20. Sampling flop missed its input under a loose trtol
------------------------------------------------------

With trtol = 10 in the simulator options, clkgen's sampling flop kept its
output high for 1.2 us after its input had fallen (regulate, ff_1v65_105c),
so the pumps ran on and out overshot to 4.60 V. The same deck with the
default trtol of 7 sampled correctly, and so did clkgen alone with the same
input edge. The options keep KLU and the looser abstol and vntol, and
leave trtol at its default.

21. Ripple window held the bench's start
----------------------------------------

The 99.6 mV of note 19 was the start of the run, not the loop. Every core
deck took its operating point with the supply source at 0 V and ramped it
in 1 ns, so every block began unpowered. The first burst came only 5.3 to
8.5 us later while out drooped by 30 to 82 mV, to 4.418 V at 8.5 us at
ss_1v45_m40c. The window opened at the first burst after 8 us, which at
that corner was the recovering burst. From 15 us on, the cycles at every
corner were steady at 32 to 46 mV peak to peak (4.482 to 4.514 V at
ss_1v45_m40c). Every core run now starts regulated: the supply holds its
value in the operating point, clkgen's flops are set to a pause and the
buckets sit at the levels that the last transfer leaves (notes 22 and 26
give where out starts). The regulate run ends just after its third burst
start, and meas/bursts.py fails a window whose first trough lies further
than one packet from the later ones.

22. Operating point between the comparator thresholds
-----------------------------------------------------

The first warm start put out 10 mV from the setting. An idle start 10 mV
below the setting lay between the thresholds, and the operating point
settled with pump_on half on, so the burst came 0.35 us into the run from
a half-switched comparator (idle, tt_1v55_27c). pump_on now has an
initial condition, and out starts where that condition agrees with the
comparator's input for every mismatch sample (note 26).

23. Netlist measures ran the transient twice
--------------------------------------------

With .meas lines in the netlist and a .control section, ngspice in batch
mode ran the whole transient a second time after the control section, and
the second pass printed a failed measure (module, ss_1v45_m40c). The
preset check now writes the sample nodes beside their set levels with
wrdata, and meas/warmstart.py compares them, so no deck holds a netlist
measure.

24. Restart's first stored point came after the first step
----------------------------------------------------------

With uic, ngspice stored its first point at 10 ps, when the rectifier had
already pulled the empty t3 bucket up by 0.3 V, so the preset check read
0.3 V off (restart, tt_1v55_27c). The restart run now takes its operating
point with out, every bucket plate and every driver output held by initial
conditions, which also settles the divider, the wells and the logic
without the hand-typed divider levels of the earlier deck.

25. Resume after a stop upset clkgen's flops
--------------------------------------------

The first regulated decks counted burst starts with ngspice's stop and
resume, and stopped once more 1 us after each burst to skip chatter.
After each resume in a pause, clkgen's module flops toggled with the
clock gate shut (ck0, ck1 and ck3 at 7.135 us, regulate, ss_1v45_m40c),
and one module made a stray transfer 1.2 us after the burst. The same
deck without stops kept every flop still. Such transfers showed at all
five corners of the first sign-off run of this deck. The regulate deck
now counts pump_on rises with two XSPICE toggle flops and stops once, on
the third burst start, with no resume. The idle deck runs for a fixed
10 us.

26. Divider memory in the first cycle
-------------------------------------

Started in a pause 40 mV above the setting, every run at ss_1v45_m40c
failed the start check: the first burst began at 4.4888 V and its trough
lay 3.2 to 4 mV above the later ones, against a module packet of 1.85 mV
(regulate, ss_1v45_m40c, nominal and four samples). The buckets were not
the cause. In steady cycles the speed-up capacitor still carries charge
from the last burst when out reaches the lower threshold, so the tap
crosses at a lower out than after a long pause. Every core run now opens
with a burst from below the setting, which gives the divider and the
comparator the history of a steady cycle, and the window runs from the
first burst start after it. At 15 mV below the setting, one mismatch
sample at ss_1v45_105c (sample 4) had its upper threshold under the start,
so its comparator turned off at once and its first trough lay 8 mV above
the later ones against a packet of 5.1 mV (first sign-off run of this
deck). The runs now start 30 mV below the setting.

27. Gated clock slower than the free-running one
------------------------------------------------

With the first gated clkgen the loop latency was 6 to 11 ps worse than
before (clkgen_block, tt_1v55_27c, ss_1v45_m40c and ff_1v65_m40c), because
the gate's wide PMOS pair loaded clk_b and q_b rose slowly through the
slave's transmission gate. The clk_b and gclk_b inverters are now 1.26 um
and 2.52 um wide and the flop's master-inverter PMOS 1.26 um, which leaves
the latency 42 to 88 ps better than the ungated design at every corner.

28. Comparator plateau and double edge
--------------------------------------

pump_on crept to 0.7 V for 170 ns before it snapped high, stepped at
0.75 V on the way down and fell and rose again inside a burst at
ff_1v65_105c (regulate, first sign-off run), because a plain inverter sat
on a slow gain node and the hysteresis acted only after out had moved.
A Schmitt trigger now follows the gain stage, and the hysteresis current
is always on and only steered, which gives 1.9 to 4.3 ns edges with no
glitch at every corner, crossing and sample (comparator_block).

29. Comparator delay from a swinging drain
------------------------------------------

The rising delay on the 8 mV/us ramp was 386 ns at ss_1v45_m40c
(comparator_block), because drain_n rested near the tail and had to fall
about 300 mV as an integrator. An lvt clamp from drain_n to the gain node
holds it one gate voltage above the gain node, which gave 243 ns there.
The hysteresis stacks had also put about 1.3 pF of gate on drain_p, and the
hysteresis current now comes from pbias through steering switches.

30. Comparator gain lost at ff, hot
-----------------------------------

At ff_1v65_105c the hysteresis read 2.7 mV and the offset -1.85 mV with no
mismatch (comparator_block), because the pair had only 0.13 V across it
under an lvt mirror at W/L 0.5 and the first stage's gain collapsed. The
mirror is now 8 um by 8 um, which gives 2.21 mV and -0.88 mV, and the pair
is drawn in eight fingers, which halves its drain junction and took the
rising delay at ff_1v65_105c_rhigh_clow from 269 to 234 ns.

31. Comparator thresholds read on a lagging ramp
------------------------------------------------

The bench's second pass at 50 mV/ms still lagged the gain node at 105 C by
up to 0.15 mV per threshold, so the hysteresis read 0.21 mV high and the
rising delay up to 14 ns low at ff_1v65_105c_rhigh_clow (comparator_block).
A third pass at 5 mV/ms over 0.55 mV windows now gives the static
thresholds, and the delays count from them.

32. Via enclosures in the driver layout
---------------------------------------

The first DRC of the lsdrv cell found 376 via-enclosure errors, because
metal 1 and metal 2 were narrower than the via or stopped at its centre
(Magic full DRC, lsdrv). Every via now gets its own metal pads. The first
top-level DRC also found a rail's via stack 0.05 um from the vss line on
metal 3, and the line was moved onto the stack.

33. Oxide figure from an unset start
------------------------------------

The burst module added to pump_block for pulse skipping started from an
operating point with its buckets unset, and its first stack-up put 5.95 V
from a charge-switch gate to t3 at ff_1v65_105c, over the 5.5 V rating
(pump_block, extracted). The module now starts from the preset levels of a
pause, and the largest g5v0d10v5 stress over the run is 4.98 V there.

34. Device bypass and the bias bench
------------------------------------

Device bypass cut a regulate run from 161 to 115 CPU-s (tt_1v55_27c) with
the same output within 1.3 mV, but with it on, the bias bench's mirror
current alternated by about 10% from one time step to the next and never
settled inside the band, so bias_startup read 8.7 to 20 us at the five
corners (first sign-off run with bypass). The bias bench turns bypass off
and reads 1.2 to 1.6 us again.

35. First cycle off at 1.45 V
-----------------------------

With the opening burst, the first measured trough still lay 7.0 mV below
the later ones at ss_1v45_m40c and 6.0 mV above them in its mismatch
sample 4, against packets of 4.2 and 4.7 mV (regulate, clean-clone run of
this deck), while every run at 1.55 and 1.65 V passed. The speed-up
capacitor gives the tap about three times the divider's ratio for fast
steps, and the excess decays over microseconds, so each threshold crossing
depends on the height of the last peak, and the loop settles from its
start by about a quarter each cycle. Runs at 1.45 V now count a fourth
burst start, and meas/bursts.py measures the last two whole cycles of
every run. That cleared ss_1v45_m40c, but mismatch sample 3 at
ss_1v45_105c still has troughs of 4.4649, 4.4736 and 4.4765 V over its last
two cycles against a packet of 3.79 mV, and stays on the pending list. The
fourth burst also took the sign-off run's CPU time over its plan.

36. Smaller speed-up capacitor
------------------------------

Two 7 um by 7 um units in place of the 14 um by 14 um pair bring the
speed-up network near the divider's own ratio and shorten its memory, but
they also remove the phase advance that the loop relies on. The ripple rose to 56
and 60 mV and the cycle to about 7.5 us (regulate, ss_1v45_m40c, nominal
and sample 4), which doubles the CPU of every regulate run, so the
14 um units stay.


37. Device bypass and the tap
-----------------------------

With the speed-up network's memory gone (note 38), the troughs at
tt_1v55_27c still moved by up to 3.3 mV from cycle to cycle, and the tap
minus its share of out jumped by up to 0.05 mV at clock edges in a pause,
where nothing moves it (regulate, tt_1v55_27c, 3 us runs, extracted
module). Device bypass reuses a device's currents while its voltages
change less than the Newton tolerance, and at a 1 MOhm node a current
stale by the absolute tolerance of 1e-10 A is 0.1 mV. Over a pause the
tap's error read 0.21 mV rms with bypass, 0.07 mV with bypass and abstol =
1e-11, and 0.004 mV without bypass. In mismatch sample 1 at ss_1v45_105c,
which the window check had refused in a sign-off run with bypass, five
cycles with bypass gave troughs over 14 mV and bursts of 1.0 to 1.75 us,
and without it troughs within 1.0 mV, bursts of 1.0 to 1.1 us and a period
of 3.46 us (regulate, 24 us runs, extracted module). Bypass is off in
every run now, so the bias bench no longer turns it off itself. It costs a
quarter to three fifths more CPU, which the shorter start of the regulate
run pays back (note 41).

38. Speed-up network without memory
-----------------------------------

The common plate of the two speed-up units sat on the string midpoint st2,
3.4 MOhm from the supply and ground, so each burst's step decayed over
microseconds and set where the next trough came: over seven cycles the
troughs spread by 10.8 mV at tt_1v55_27c and 8.2 mV at ss_1v45_105c
(regulate, 30 us runs, extracted module). That memory, not the start, was
behind notes 26 and 35. The common plate sm now carries no string current:
an off g5v0d10v5 PMOS with gate and well on st2 holds it there in DC only,
and two equal units keep it near st2 at every out, so each MIM still sees
about out/2. The only time constant left is the tap's, about 0.8 us, which
a pause of 3 us forgets. The troughs then spread 1.1 mV at tt_1v55_27c
(without bypass, and with the smooth clock of note 39) and 3.6 mV at
ss_1v45_105c (with bypass, note 37), the bursts became shorter, and the
ripple fell from 35.8 to 30.8 mV at tt_1v55_27c. Runs at 1.45 V no longer
count a fourth burst, and the regulate run now starts in a pause (note
41). In start-up the tap's lead over a fast-rising out still turns the
comparator off for about 0.3 us near 3.5 V at the tt and ff corners, and
t90 is 4.92 to 7.84 us (startup, five corners, extracted module).

39. A smooth clock that lost the module order
---------------------------------------------

A square wave with tanh corners in place of the pulse source took a fifth
fewer timepoints in a pause (regulate, tt_1v55_27c, 5 us runs, extracted
module), because a pulse's corners are breakpoints where ngspice cuts its
step to a tenth of the edge. At ss_1v45_105c the module clocks then
toggled out of order (ck0 at 0.469 us and 3.03 us, between gated edges)
and the burst from 3.5 us pumped nothing for 5 us (regulate, 8 us runs,
extracted module), because without breakpoints ngspice stepped across
whole clock edges inside clkgen's flops. The bench keeps the pulse source.

40. Finger devices in the extraction
------------------------------------

Magic extracts each finger as a device, 172 MOS a module against 128 in
the schematic. The core benches now simulate the extraction with the
fingers of each transistor merged into one device with the summed width
and junctions (layout/merge_fingers.py, make extract), as the LVS check
merges them, with every extracted capacitor kept. A 5 us regulate run at
tt_1v55_27c took 14% less CPU than on the unmerged extraction (101 against
118 CPU-s, side by side).

41. Start in a pause, and a false error in the operating point
--------------------------------------------------------------

Without the divider's memory the opening burst only cost time, so the
regulate run now starts in a pause with the comparator off. From 5 mV
below the setting the comparator turned on at once at tt_1v55_27c, because
the static lower threshold, without the tap's lag behind a falling out,
lies only about 6 mV below the setting there (the trough, the comparator's
delay and the lag of about 0.57 mV at the tap); the run starts 5 mV above
it, and the first burst comes 1.5 to 2.4 us later at the five corners
(regulate, first sign-off run of this start, extracted module). A sample
whose lower threshold lies above the start (sample 4 at every corner)
turns on at once, and its opening burst is not counted. In the first
sign-off run of this start, tt_1v55_27c code 2 was void: the operating
point's Newton steps sent the divider's string far off, the power law of
res_xhigh_po overflowed, and ngspice printed an error before gmin stepping
found the solution. The warm start now gives the upper string nodes and
the speed-up plate their share of out as a first guess.

42. The burst counter tightened every time step
-----------------------------------------------

A regulate run took 250 to 310 CPU-s at tt_1v55_27c, and its log read
"Reducing trtol to 1 for xspice 'A' devices": ngspice cuts trtol from 7 to
1 for the whole circuit once a deck holds an XSPICE device, and the burst
counter is one. Setting ngspice's xtrtol variable to 7 gave 3975
timepoints against 7823 and 157 CPU-s (regulate, tt_1v55_27c, extracted
module). The output moved by 0.2 mV, the ripple by 0.14 mV and the
efficiency by 0.5 points. With the default trtol, ngspice crosses most
pump_on edges in one step of up to 5 ns, so edge_ns now reads about 4 ns
where a 1 ns edge was resolved before, which still decides the 10 ns row,
and the trapezoidal rule rang by 0.09 V after the edge at 1.55 V
(regulate, tt_1v55_27c). xmu = 0.4 damps that ringing to 0.05 V, so it
cannot reach the 10% and 90% levels that the glitch count uses. With
xtrtol = 3 the rising edges were still crossed in one step, and xtrtol = 2
and 3 saved only a fifth and a third of the timepoints.

In the first clean-clone sign-off run with the default trtol, the ripple
at ff_1v65_105c read 42.0 mV against 37.1 mV before, with two steady
cycles, troughs within 0.8 mV and a packet of 13.1 mV (regulate, extracted
module). The same deck without xmu had read 37.0 mV there. The burst ends
on a whole transfer, so a step change in where the comparator's edge falls
against the module clocks moves the ripple by up to one packet. The
figure is given as run, and the ripple row holds with 38 mV to spare.

43. Reset never reached the test-mode flops
-------------------------------------------

In the first run of the logic bench, rst_n was declared low at time 0,
which gives no falling edge, so the asynchronous reset never fired, the
flops stayed unknown and the model stopped pumping on an unknown enable
(logic, 3 failures). The bench now drives rst_n from high to low at
10 ns.

44. The flow wrote the force port bare
--------------------------------------

force is a reserved word in Verilog, so ctrl names its port \force. The
stock flow's final netlist wrote it bare, which no Verilog reader accepts
(first make flow). flow/flow.sh escapes it in build/flow/ctrl.routed.v and
fails when the escaped port is missing.

45. An enable on every frame bit
--------------------------------

The first synthesis of ctrl gave 74 cells against about 40 planned,
because each bit of the frame register had an enable multiplexer (first
make flow). The frame now shifts on every tm_clk edge and the bit count
alone decides whether a frame is whole, which gives 57 cells after
synthesis and 73 after placement with port and clock buffers.

46. Edge check of the logic bench at gate level
-----------------------------------------------

The logic bench's check that outputs move only at a tm_clk edge assumed
zero delay, and on the routed netlist with unit delays it failed 15 times
(logic bench on the routed netlist, one run outside CI). The check allows
10 ns after an edge or a reset, which still catches a combinational monen.

47. d_cosim and bus order
-------------------------

In the first testmode run module 3 ran alone where mode 1 selects module
0 (testmode, tt_1v55_27c, 3 us read). d_cosim maps a Verilog bus with its
most significant bit first, so boost_top lists en3 to en0. The
measurement refused the run, because it counts clock edges on the other
modules.

48. Powered routed netlist gave no outputs
------------------------------------------

The routed netlist of ctrl carries supply ports and orders its ports by
name. Through d_cosim the supplies never reached Icarus, and every output
stayed at 0 (d_cosim run of the routed netlist alone). flow/ctrl_cosim.v
ties the supplies and restores the port order of the RTL.

49. The stopped modules slow the discharge
------------------------------------------

In mode 6 out fell only from 6.18 to 5.49 V in 1.5 us (testmode,
tt_1v55_27c, first run), because each stopped module keeps one half
stacked on out through its rectifier, about 20 pF in all, and the 10 uA
bleed alone would take about 10 us, which made a run of about 55 us. The
testmode bench adds a 20 kOhm discharge path of the load board through an
nfet_g5v0d10v5 in the last part of mode 6. With 0.5 us it took out to
1.3 V, and the step reached mon through the speed-up capacitor (about 2%
of the step), so the path is on for 0.4 us and leaves out at 2.33 V.

50. The model bench, one module a run
-------------------------------------

The first model bench read "Cannot read environmental variable ROOT",
because core_harness.inc names $ROOT, which signoff replaces only in
plain decks; the bench sets ROOT in ngspice's environment. Nine extracted
modules held at nine voltages in one deck then cost 150 CPU-s at
tt_1v55_27c, 14 s a module against 8.6 s alone, and two divider copies
added 11.5 s. Each hold is now its own short run and the divider an
operating-point deck. On the patched copy of the planted fault no hold
reached the module's share of 30 uA and the bench crashed, which does not
count as a caught fault, so the holds step on until they bracket it. A
hold near no load at ff_1v65_m40c (6.038 V) read 4.21 uA and then 4.42 uA
and had not settled, so a hold that moves is run again twice as long.
vnl_equation reads 5.07% at ss_1v45_105c (4.92% with longer averaging
windows in an earlier version of the bench). Holds of 5 and 10 us there
read 5.04% (model, ss_1v45_105c, a copy of the bench with longer fit
holds): 5.476, 5.252, 5.028 and 4.803 V give -1.42, 2.95, 7.28 and
11.64 uA, one straight line that crosses zero at 5.40 V against 5.69 V
from the equation. The module's own no-load output is short at that
corner, so the row stays open (pending list).

51. Forced core from the warm start
-----------------------------------

With a sense source on each module, the warm-started forced core ran one
module pair weaker than the other (7.0 to 7.4 uA against 8.2 to 8.5 uA)
for 2.5 to 4 us, after which all four rose together (model bench copies,
tt_1v55_27c and ff_1v65_m40c); at tt_1v55_27c the weak pair's t1_a and
t1_b means differed by 40 to 55 mV. A balanced module gives the single
module's load line, so most of the 17 to 31 mV of model_agreement is this
start. In one run at ff_1v65_m40c with a 4.5 us core run, out fell
230 mV at 2.0 us while the supply current rose from 273 to 367 uA, and
vout30_err_mv read 174 mV; the same corner gave 0.8 to 17 mV in the other
runs, with clean module clocks in a debug copy. Neither is mended yet
(pending list).

52. Stack switch drains forward-biased as a half leaves stack-up
----------------------------------------------------------------

With the pumped wells judged in the core runs, regulate at tt_1v55_27c
(code 7, extracted module) gave a forward bias of 0.914 V on the drain of
stk2_b in module 1 (b3_b against its well on t2_b, at 2498.8 ns), and
0.977 V at ff_1v65_m40c. b2 against t1 (stk1) reached 0.369 V in the same
tt run. The waveform shows the cause. When nstack_b rises, bot1p_b turns
off while charge_b is still low, so b1_b with t1_b and b2_b with t2_b
float in the non-overlap gap, while b3_b with t3_b stays on out through
the rectifier. Each floating pair then supplies switching charge on its
own bottom-plate parasitic of about 0.2 pF: the stack drivers, whose high
rails are t1_b and t2_b, draw the charge that turns the stack switches
off (b1_b fell from 1.55 to 0.83 V and t2_b from 3.45 to 3.07 V), and
when charge_a falls 30 ns later the charge driver of half a, whose high
rail is t2_b, flips and takes t2_b down to 2.52 V. b3_b stays at 3.44 V.
The lift arises before any bottom switch turns on, so ordering bot2 and
bot3 ahead of bot1n does not reach it.

One mend was tried on the schematic alone (regulate, tt_1v55_27c, code 7,
schematic module, against the same deck on the unchanged schematic): each
stack switch got a switched well at the higher of its two terminals, two
1 um g5v0d10v5 PMOS as the rectifier has. b2 against the well of stk1
fell from 0.761 to 0.215 V and b3 against the well of stk2 from 0.880 to
0.213 V, the stack gates saw at most 3.44 V against the new wells, and
the output and efficiency moved by less than 0.4 mV and 0.4 points. It
does not close the row, because the same sagging rails are the wells of
the lsdrv latch, hold and output PMOS: in regulate at ff_1v65_m40c
(extracted) the latch drains stood 0.685 V above their high rail and the
hold sources 0.435 V above their outputs, behind the 0.977 V of stk2.
Two more attempts changed the order of the transition instead. Both were
made on a copy of the extracted module netlist edited by hand, in a
one-module bench that bursts into 0.5 nF and 5 uA from a pause at
tt_1v55_27c, where the unchanged netlist gives 0.970 V (drain of stk2_a)
and 0.73 V on the lsdrv latch nodes. The second attempt let the other
half's charge driver flip while this half is still stacked: each charge
phase is the AND of its delayed and undelayed NOR output, so it ends as
soon as the phase ends, and the NOR pair takes its feedback from the gap
stage, so the next phase still waits for the stack switches to open.
It gave 0.820 V on stk2's drain and 0.73 to 0.79 V on the latch nodes,
because the stack drivers alone take t2 down by 0.67 V. The third
attempt kept bot1p on after the stack switches had opened, its gate
driven from the charge-delay stage, 6 to 10 ns after nstack. b1 and t1
then held (1.55 and 2.47 V), but stk1 opened before the driver of stk2
had finished, so b2 and t2 still fell by 0.67 V: 0.791 V on stk2's
drain and 0.80 V on the latch nodes. bot1p's late release also met
bot1n's turn-on (2.01 V on bot1p's gate). The best figure of the three
is the switched stack wells, 0.215 V at the stack switches, with the
lsdrv wells left at 0.685 V. The rows need a sequence in which the stack
switches open from the top down while b1 is still driven, the other
half's charge driver off before that, and lsdrv PMOS wells that follow
their rail, in the schematic and the drawn module together. They stay
open with their figures (pending list).

53. Restart preset against its own junctions
--------------------------------------------

The restart preset (out at the lower threshold, every bucket and driver
output at 0 V) put p+ regions up to 1.55 V above their wells at t = 0
(restart, tt_1v55_27c): the output PMOS of each lsdrv on its discharged
high rail, the hold device's source on vdd, and out on the rectifiers
into the empty t3 nodes. Setting the driver outputs to vdd only moved the
forward bias to the output PMOS. The junctions clear the preset before
the first clock edge at 31 ns, so the restart run's stress figures are
taken from 30 ns on, and the preset keeps the discharged state that the
restart row was written for. From 30 ns on the restart runs give 0.83 to
1.03 V over the five corners, from the stack switches of note 52
(stk2_a of module 0 at ff_1v65_105c).

54. One-cycle runs of short bursts
----------------------------------

The code runs 0 to 6 now stop 0.6 us after the second burst start. At
codes 1, 3 and 5 (regulate, tt_1v55_27c) the bursts lasted 0.45 to
0.49 us, and meas/bursts.py took the following trough only from a burst
that lasted 0.5 us, so it had no trough to compare with the first and
failed the run. The trough is now taken over 0.5 us from the burst's
start whatever the burst's length.

55. NMOS stack as the rst_n pull-down
-------------------------------------

The first pull-down was 20 nfet_g5v0d10v5 of 0.42 um by 20 um in series
with their gates on vdd, which draws 40 nA at ff_1v65_m40c and 13 nA at
ss_1v45_105c with rst_n at vdd (DC sweep of the stack alone). With the
open pin's 200 fF to vss and 50 fF to vdd and 5 nA of leakage, the pin
rose to 0.46 V by the end of a 1 us ramp and to 0.64 V 4 us later, 83% of
the buffer's 0.78 V threshold (pin deck, ff_1v65_105c). The 400 um of
gate forms its channel while vdd rises, and the electrons near the pin
end come from the pin, while the stack's 50 MOhm drains that charge over
tens of microseconds. A res_xhigh_po string of 55 MOhm (ip/rst_pulldown.spice)
has no channel, and its own capacitance goes to vss, so the same pin
stays at 0.27 V.

56. The buffer does not drive its output early in the ramp
----------------------------------------------------------

While vdd is low the buffer on rst_n cannot pull its first stage up,
because its hvt PMOS has almost no current. Its output then rides at about
0.58 vdd, the split of its drain capacitances, above its own threshold,
until vdd reaches 0.73 V at tt_1v55_27c and 1.03 V at ss_1v45_m40c, and
only then falls to 0 (rst_pin and startup). Judged from t = 0 that output
would fail every corner whatever the pin does. The output is judged from
the moment the buffer drives it below a tenth of its threshold, at the
latest the end of the ramp, and the pin itself at every instant. ctrl's
own flops have no state below that supply either.

57. A threshold sweep used up the co-simulated logic
----------------------------------------------------

The startup deck first took the buffer's threshold from a DC sweep before
its transient. The sweep ran ctrl's Icarus model, which then refused the
transient ("This VVP simulation has already run and can not be reused")
with warnings that void the run, and the stop on out read its level from
the sweep's plot as 0 V, so the run stopped at once (startup,
tt_1v55_27c). The startup deck now takes the threshold from a spare
buffer whose input is tied to its first stage's output all through the
transient; the rst_pin deck, which holds no logic, keeps the DC sweep.

58. The loop stops short of the setting
---------------------------------------

The startup run was first meant to end at pump_on's first fall after out
passed 4.5 V. At ff_1v65_105c the loop stopped the pumps at 6.19 us with
out at 4.484 V, its regulated level at that corner, and out sat there for
4.3 us until the next burst lifted it past 4.5 V at 10.8 us (startup).
During the rise the comparator also stops the pumps early, because the
speed-up capacitor carries out's rise to the tap ahead of the string: at
ss_1v45_m40c the pumps paused at 3.59, 4.04, 4.27 and 4.43 V. The run now
ends at the first instant at which pump_on is low with out within 1% of
its setting, which is past every early pause and within the comparator's
offset.

59. The bias bench passed a reference that never starts
-------------------------------------------------------

With the start-up injector xms1 left out, the reference stays at 1.5 to
3.9 pA at every corner, yet the old bench printed settle_us = 1.045 us at
ff_1v65_105c and passed bias_startup, because the current never left 10% of
its own final average (bias, patched copy). At tt_1v55_27c the same fault
failed only by the noise on a zero current (14.9 us). The bench now counts
a current outside the designed band of 100 to 400 nA as unsettled, so
that fault reads 20 us at every corner, and bias_current holds the final
current to the band.

60. Pull-down current taken while the string still charged
----------------------------------------------------------

With the driver holding rst_n high for 6 us, the current taken in its last
2 us was 20 nA at tt_1v55_27c even on the patched copy whose string ends
open, because the string's own 235 fF to vss charges through its
55 MOhm (rst_pin, patched copy). The driver now holds the pin for 20 us; the same
copy then reads 0.9 to 2.3 nA, and the intact string 28.0 nA at
tt_1v55_27c against 29.3 nA before.

61. ctrl's outputs cannot show a pin tied high
----------------------------------------------

On a copy of the startup bench with rst_n tied to vdd through 1 kOhm,
ctrl's outputs still held mode 0 from 0.71 V of supply on (mode_faults 0)
and t90 was 5.82 us, because the bridge into the co-simulated logic reads
0 at t = 0 and resets it whatever the pin does (startup, tt_1v55_27c,
patched copy). Only the pin's own level shows the fault: rst_level_pct
read 222%, against 38.9% with the pin open. The startup and rst_pin
benches therefore judge the pin and its buffer's output.

62. The testmode read started at its own answer
-----------------------------------------------

The testmode bench preset mon at 4 vdd/12 and out at 4 vdd, and its
0.4 us discharge left mon there, so the monitor never left the level of
the read. The bench now starts where a discharge leaves the part. The
levels come from a copy of the bench started at the end of a module read
at 1.45 V (out at 5.45 V, mon at 5.45 V/12) with mode 6 and the load
board's 20 kOhm path closed for 10 us (tt_1v55_27c models). out fell to
0.105 V in 0.9 us. Each stopped half followed it only until its rectifier
turned off, and kept t1 at vdd + 0.40 V, t2 at vdd + 0.78 V, b3 at
vdd + 0.39 V and t3 at vdd + 0.73 V. 12 mon fell with a time constant of
12.3 us and crossed 3 V 5.4 us after mode 6 took effect. The bench presets
those levels, out at 0 V and mon at 3 V/12.

63. The deck's own supply was overridden
----------------------------------------

The first copy of note 62 set `.param vdd = 1.45` after its includes and
still ran at 1.55 V, because signoff appends the corner's parameters
after the deck and the last .param wins. The deck now sets vtest, and
boost_top takes its bridges' levels from a parameter supply, which
defaults to vdd and which the testmode bench sets to vtest.

64. Charge sharing when the monitor is enabled
----------------------------------------------

ctrl in Icarus leaves reset in mode 0, where monen is low, so the run's
own mode 6 frame enables the monitor 1.1 us in. The tap's side of the
string starts at 0 V with out, and mon shared its charge with it: 12 mon
fell from 3.0 to 2.5 V within 0.4 us and was 2.36 V when mode 1 took
effect (testmode, tt_1v55_27c models, 1.45 V). That is still a state that
a discharge leaves, with 12 mon below 3 V and lagging out, and it only
lengthens the settling, so it stays. The first run's measurement also
failed by 3.8 ns, because the mode 1 frame takes effect a few ns after
its tm_clk edge and the run stopped exactly 17 us after the edge. The run
now stops 50 ns later.

65. Module 0 changed state during a long read
---------------------------------------------

A copy of the testmode bench run to 80 us (tt_1v55_27c models, 1.45 V,
extracted modules) was made to compare the three-read extrapolation with
a settled read. Module 0's t3_b peaked at 5.57 to 5.62 V (now and then
5.70 to 5.75 V) and out sat at 5.446 V until 24.65 us. ck0 then fell at
24.658 us, 100 ns before its regular edge, after which module 0 ran in
antiphase to before with t3_b peaks of 5.78 to 5.79 V and out at 5.484 V,
which is the earlier 1.55 V read of this bench (5.861 V) scaled to
1.45 V. The extrapolation from the reads at 9, 13 and 17 us gave 12 mon
0.05% below out at the reads, and 12 mon 56 us after the change lay
0.15% below out, still settling.

A second copy, run to 28 us with clkgen's and module 0's inner nodes
saved, showed an early ck0 edge of the same kind at 27.158 us. At the gclk rising edge
of 27.132 us, where hold0 must hold, even_edge rose 0.4 ns after gclk,
and hold0 fell 24 ns later. This points to a hold race inside clkgen at
1.45 V, in which the module flop takes the counter's new state on the
edge that changes it.
The saved nodes do not show what sets the first state apart. Neither the
race nor the first state is mended (pending list). The read of the
production test falls in the first state, up to 0.9% below the second.

66. Output charge fed back into a floating stack
------------------------------------------------

The module bench for charge accounting (module_charge, run by hand)
holds out of one extracted module at eq. (1)'s V_NL for the corner, puts
a 0 V source on every MOS terminal on t1 to t3, b1 to b3, the wells, vdd
and out, and integrates each over four whole periods that begin eight
periods after the warm start. A charge taken from a stacked half costs
out a third of itself on t1 (and b2), two thirds on t2 (and b3) and all
of it on t3, and a charge taken from out or a well costs all of it at any
time. The weighted sum of the paths matched the current drawn from out
within 0.11 uA in every run below, so each path is given as a current at
out.

At tt_1v55_27c and at both slow corners the largest path was the
rectifiers. As a half left stack-up, its rectifier's gate, the other
half's t3, stayed near vdd for another 53 ns at tt_1v55_27c, because the
other half ended its charge phase 31 ns after that and stacked 21 ns
later still. The floating stack sagged while its stack drivers took
their switching charge from t1 and t2 (note 52), and out refilled it
through the open rectifier, 0.46 pC a period in each half. The table gives each path before and after the fix
(module_charge, extracted module, uA at out).

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12

   * - Path
     - tt_1v55_27c before
     - tt_1v55_27c after
     - ss_1v45_105c before
     - ss_1v45_105c after
   * - Rectifiers (rect_a, rect_b)
     - 2.27
     - 0.40
     - 2.11
     - 0.37
   * - Charge drivers (drvc_a, drvc_b)
     - 1.62
     - 2.59
     - 1.47
     - 2.54
   * - Parasitic capacitors of t1 to t3
     - 1.16
     - 1.08
     - 1.09
     - 1.02
   * - Stack drivers (drv1, drv2)
     - 0.94
     - 0.95
     - 0.94
     - 0.93
   * - Bucket switches (chg, stk, bot)
     - 0.40
     - 0.39
     - 0.38
     - 0.38
   * - Well switches
     - 0.05
     - 0.05
     - 0.05
     - 0.05
   * - Current drawn from out
     - 6.37
     - 5.48
     - 5.95
     - 5.30
   * - Supply current
     - 10.32
     - 14.00
     - 9.59
     - 12.82

At ss_1v45_m40c the current drawn from out was 5.16 uA before (1.56 uA
of it in the rectifiers) and 4.94 uA after, so the module loses 0.79 uA
more at 105 C than at -40 C before the fix and 0.36 uA after. Most of
that difference was in the rectifiers, and leakage of the bucket
switches added only 0.01 uA.

The phase generator now ends a charge phase first and stacks its half
7.7 to 15.6 ns later. The other half leaves stack-up 5.3 to 10.7 ns after
that, while both rectifier gates are high, and its charge phase begins
12.3 to 25.6 ns later (module_charge, extracted module, tt_1v55_27c,
both slow corners and ff_1v65_m40c). The charge delay takes its input
from the NOR output with an l = 3 pull-down and an l = 0.5 pull-up into
300 fF, and the stack delay has an l = 2 pull-down into 72 fF, in the
schematic and the drawn module alike. Each 300 fF capacitor costs about
0.8 uA of supply, and the charge that a floating stack loses is now made
up from the supply in the next charge phase, so the supply current at the
no-load hold rose by 3.7 uA at tt_1v55_27c. The charge drivers now flip
while the other half is stacked, which makes them the largest path. The
crowbar current of the lsdrv output stage while its latch node rises is
most of their rise. With out held at the fitted V_NL instead (5.425 V at
ss_1v45_105c, after the fix) the module drew 0.20 uA from out, and its
paths summed to 5.01 uA against the 5.10 uA that the fitted Req gives
between the two holds.

The gate-level gaps are smaller than before but hold the 3 ns of the
pump module's switching rules (pump_block, extracted module). At
ff_1v65_m40c every upper switch is off 4.52 ns before the bottom switch
that would discharge its bucket turns on, against 11.31 ns before the
fix, and 5.77 ns at ff_1v65_105c and 9.65 ns at ss_1v45_105c after it.
The rectifiers now turn off 13.9 ns before their t3 falls below out at
ff_1v65_m40c, against 4.9 ns before.

In the last sign-off run vnl_eq_err_pct read 5.07% at ss_1v45_105c and
3.66 to 4.51% at the other corners, 4.23% of them at tt_1v55_27c. The
table gives the figures after the fix (model, extracted module), and the
row is now met at every corner.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14

   * - Corner
     - Fitted V_NL
     - Eq. (1)
     - vnl_eq_err_pct
   * - tt_1v55_27c
     - 5.865 V
     - 6.095 V
     - 3.77%
   * - ss_1v45_m40c
     - 5.468 V
     - 5.689 V
     - 3.89%
   * - ss_1v45_105c
     - 5.425 V
     - 5.689 V
     - 4.65%
   * - ff_1v65_m40c
     - 6.276 V
     - 6.499 V
     - 3.43%
   * - ff_1v65_105c
     - 6.252 V
     - 6.499 V
     - 3.80%

70. The weak module pair was the time step
------------------------------------------

The weak pair of note 51 is not a start state. A copy of the model
bench's core run with a sense source on each module (tt_1v55_27c,
extracted module, vout0 5.4873 V) gave modules 0 and 2 3.5 to 3.7 pC a
period from 1.5 us on, against 4.07 pC for modules 1 and 3. The whole
difference lay 50 to 58 ns after a module's clock edge, where the
stacked half leaves stack-up (nstack rises and t1 and t2 sag as in note
52), 5 ns ahead of the clk fall. ngspice took that release in one 5 ns
step, and depending on where the step fell out gave back about 0.37 pC
to the module or not, so the same transfer read 2.01 or 1.65 pC (module
0) and 2.02 or 1.50 pC (module 2), and t1 ended 0.15 V apart. The charge
balance of out closed within 0.03 pC a period, so the loss was in the
solution, not in the measurement. The same deck with a maximum step of
0.5 ns and the warm start unchanged, and again with trtol = 1 and the
start of note 71, gave the four modules within 0.2% of each other from
the first whole period (0.5 us), and each module's transfers within 1%
of each other. A maximum step of 1 ns
or trtol = 2 left the pairs 1 to 2% apart. At ff_1v65_m40c the default
run held the pairs 9 to 10% apart from 0.5 to 1.5 us.

The model bench's core run now sets trtol = 1 (note 72 gives the second
reason). The forced bench keeps the default, because at both slow
corners its pairs agree within 2% with it, and a copy with trtol = 1
over 3 us read 79.41 uA at ss_1v45_m40c against 80.49 uA, at 1.7 times
the CPU time of the 5 us run (note 73).

71. The stacked half did not split out evenly
---------------------------------------------

The warm start put (vout0 - vdd)/3 on each bucket of the stacked half.
The periodic end-of-stack levels are not even, because bucket 1 also
feeds the bottom plates of the buckets above it and the stack drivers
on t1 and t2. Bucket 1 sat 36 to 48 mV below bucket 2 and bucket 2 sat
80 to 98 mV below bucket 3 (0.936, 0.972 and 1.052 V at ss_1v45_m40c in
the forced run, 1.236, 1.284 and 1.382 V at tt_1v55_27c in the model
core run with 0.5 ns steps), so the preset started t1 and t2 of every
stacked half 50 to 110 mV above their periodic levels. The warm start
now lowers bucket 1 by 42 mV against bucket 2 and bucket 2 by 89 mV
against bucket 3, which lands within 10 mV of both runs. The stacked
half's well is still preset at out. It floats 0.19 to 0.57 V above out
in steady runs (charged by each stack-up's overshoot on t3), which moves
only the body of that half's rectifier in its first transfer.

72. The forced-core upset was clkgen's counter in a coarse step
---------------------------------------------------------------

The revision of note 51's 4.5 us core run is not in the history, so the
model bench's core deck of the last commit before this note was run at
ff_1v65_m40c for 4.5 us with its options unchanged. From the model's
output (5.9026 V) it ran cleanly. From 5.895 V the module clocks left
their order at the first edges: ck0 toggled at 157 and 282 ns, ck1 and
ck3 at 282 and 407 ns, and ck2 not until 532 ns, so modules 1 and 3
then moved together. A copy with a sense source on each module and a
0.5 ns maximum step did the same several times in 3 us, from 0.34 us on,
with module phases of 125 and 375 ns. In the first 360 ns of that copy count_a of the Johnson counter fell from 1.65 V to 0.76 V in one
0.27 ns step at the gclk fall of 344.4 ns, in which clk_b, gclk and the
flop's master all moved. The same 360 ns run with a 0.05 ns maximum
step, with tight tolerances (reltol 1e-4, trtol 1) or with trtol = 1
alone kept count_a between 1.62 and 1.67 V and every phase at 250 ns.
trtol = 1 alone also removed the upset of the 5.895 V run. The upset is
numerical: Newton lands in the other state of the counter's slave while
the slave still conducts as the master opens. In the 0.5 ns copy a
module then gave 1.7 to 6.6 pC a period, so the pair balance of note 73
fails such a run. In the accurate runs count_a dips by about 30 mV at
each gclk fall, which is how close that flop comes to a real race.

73. Steady windows of the forced runs
-------------------------------------

The forced bench and the model bench's core run now take each module's
current from a 0 V source in its output leg (a sensed copy of the core
on the bench side) and open their windows on the first 500 ns boundary
after which every whole period has its module pairs within 5%. The
results below come from one run at each corner on the extracted module,
beside the same bench of the revision before these changes.

.. list-table::
   :header-rows: 1

   * - Run
     - Window from
     - Worst pair spread
     - Figure before
     - Figure after
   * - forced, ss_1v45_m40c
     - 1.0 us, 8 periods
     - 1.05% (2.0% in a period)
     - load_ua 80.46
     - load_ua 80.49
   * - forced, ss_1v45_105c
     - 1.0 us, 8 periods
     - 0.35% (0.87%)
     - load_ua 75.74
     - load_ua 75.64
   * - model, tt_1v55_27c
     - 0.5 us, 4 periods
     - 0.10% (0.18%)
     - vout30_err_mv 29.9
     - vout30_err_mv 20.9
   * - model, ff_1v65_m40c
     - 0.5 us, 4 periods
     - 0.32% (0.40%)
     - vout30_err_mv 17.2
     - vout30_err_mv 14.6
   * - model, ss_1v45_m40c
     - 0.5 us, 4 periods
     - 0.03% (0.04%)
     - vout30_err_mv 30.6
     - vout30_err_mv 41.1
   * - model, ss_1v45_105c
     - 0.5 us, 4 periods
     - 0.17% (0.24%)
     - vout30_err_mv 22.5
     - vout30_err_mv 12.6
   * - model, ff_1v65_105c
     - 0.5 us, 4 periods
     - 0.13% (0.62%)
     - vout30_err_mv 18.7
     - vout30_err_mv 12.3

The core run now starts its window at 0.5 us and ends at 2.5 us,
because with trtol = 1 the pairs agree from the first whole period.
trtol = 1 still costs about 2.3 times the CPU of the default in that
run (core_cpu_s 219.7 against 85.8 s at tt_1v55_27c).

The higher error at ss_1v45_m40c is a mismatch of numerics, not of the
circuit. The model is fitted from one-module holds that keep the default
trtol, and the same 5 ns steps over the stack release raise a hold's
current there (8.52 uA at 5.028 V, against 7.80 uA with trtol = 1). A
copy of the bench with trtol = 1 in the holds as well read 4.44, 5.52 and
5.73 mV at tt_1v55_27c, ss_1v45_105c and ss_1v45_m40c, with
vnl_eq_err_pct at 4.54, 5.22 and 4.61% against 4.23, 5.07 and 3.66%
(V_NL 5.818, 5.392 and 5.427 V), at 290 to 306 CPU-s a corner. The
holds keep the default here, because their numerics set the fit of
every model row.

A scratch merge with the phase order of note 66 was run at two corners.
At the default trtol its core run at tt_1v55_27c kept the pairs within
0.18% and read 2.83 mV, and at ff_1v65_m40c module 2 gave 1.95 pC in the
period from 1.5 us against 3.9 to 4.0 pC for the others, so the window
could not open and the bench failed. With trtol = 1 in the core run
alone the tt_1v55_27c run read 19.8 mV, because the transistor output
lies 22.6 mV lower than at the default (5.4899 against 5.5125 V) while
the holds still fit the model at the default. The holds and the core run
must share their numerics for model_agreement to compare the circuit
with the model, and trtol = 1 in both is the setting that every run here
passed.

74. The fit's holds on the core run's numerics
----------------------------------------------

With the phase order of note 66 and trtol = 1 in the core run alone, the
model sat 19.8 mV above the transistors at tt_1v55_27c (note 73), because
the one-module holds that fit it still took 5 ns steps over the stack
release at the default trtol. benches/model_module.sp now sets trtol = 1
as well. One model bench run at each corner on the extracted module then
gave the figures below, with module_cpu_s 68 s and the whole bench 256 s
at ff_1v65_105c.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_NL
     - vnl_eq_err_pct
     - vout30_err_mv
     - eta_eq_gap_pts
   * - tt_1v55_27c
     - 5.841 V
     - 4.17%
     - 1.63
     - 2.78
   * - ss_1v45_m40c
     - 5.432 V
     - 4.52%
     - 1.21
     - 1.28
   * - ss_1v45_105c
     - 5.419 V
     - 4.75%
     - 0.41
     - 1.00
   * - ff_1v65_m40c
     - 6.258 V
     - 3.71%
     - 2.93
     - 3.52
   * - ff_1v65_105c
     - 6.242 V
     - 3.95%
     - 2.27
     - 4.42

The holds at trtol = 1 read V_NL 6 to 36 mV lower than note 66's holds
at the default, 0.10 to 0.63 points further from eq. (1) at every corner
(most at ss_1v45_m40c), so vnl_equation keeps 0.25 points of margin at
ss_1v45_105c.

75. eq. (7) refused the planted weak module
-------------------------------------------

The first clean-clone run with eq. (7) in the model bench failed its
planted fault (tests/faults/charge_drive_one_vdd.patch): at ss_1v45_m40c
the weakened module's fitted V_NL came out at 5.889 V, above 4 VDD
(5.800 V), because its line is read from holds near 4.4 V, far below
its no-load end, and the equation's check refused a V_NL above 4 VDD.
The bench then printed nothing, so startup_1u gave no value instead of
failing. The check now asks only that the output lie below V_NL and
below 4 VDD, which eq. (7) needs for a positive efficiency, and a test
takes a fitted V_NL above 4 VDD. At ss_1v45_105c the same fault read
startup_1u 46.97 ms, inside the 50 ms limit, so the slow, cold corner
alone catches it.

76. Stopped module clocks flipped in the testmode run
-----------------------------------------------------

The first clean-clone run with the phase order of note 66 failed
testmode_isolation with 3 edges. 8.04 us after mode 1, in one 5 ns step
about 35 ns after a rising edge of ck0, ck0, ck2 and ck3 all fell to
0 V, and 70 ns later ck0 and ck1 rose together, so the flops of the
stopped modules 1 to 3 changed state with no clock edge to move them.
out at the reads then stood at 5.500 V. Copies of that run's deck
(tt_1v55_27c models at 1.45 V, extracted module, routed ctrl) were run
with other numerics:

.. list-table::
   :header-rows: 1

   * - Setting
     - Edges on modules 1 to 3
     - out at the reads
     - CPU
   * - trtol 7 (the run above)
     - 3
     - 5.500 V
     - 443 s
   * - trtol 7, maximum step 5 ns
     - 2
     - 5.468 V
     - 431 s
   * - trtol 7, xmu = 0.4
     - 0, and ck0 lost one edge at 4.51 us
     - 5.494 V
     - 347 s
   * - trtol 4, xmu = 0.4
     - 0
     - 5.460 V
     - 512 s
   * - trtol 3
     - 0
     - 5.451 V
     - 593 s
   * - trtol 7, maximum step 1 ns
     - 0
     - 5.449 V
     - 763 s
   * - trtol 1
     - 0
     - 5.453 V
     - 931 s

The upset is numerical, as the one in the model bench's core run (note
72): the runs with the finer steps keep every stopped clock still and
agree on out within 4 mV. The testmode deck now takes trtol = 3, the
coarsest setting that agreed with trtol = 1 within 2 mV, because trtol
= 1 and a 1 ns step exceed the run's 12 minutes. The module-state change
of note 65 came from a run at trtol 7 and has not been run again at 3.
