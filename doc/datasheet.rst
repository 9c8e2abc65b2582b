laostackpump 4.5 V Boost Supply
===============================

1. Description
--------------

laostackpump is a charge-pump boost supply for SKY130 that runs from one
primary cell of 1.45 to 1.65 V and regulates its output to one of eight
settings from 3.8 to 4.5 V. It delivers at least 40 uA at 4.4 V from a
worn cell, over -40 to 105 C, and needs no inductor.

The output comes from four identical pump modules, each a symmetric
three-stage stack-up charge pump. In each half of a module three bucket
capacitors (cap_mim_m3_1, about 14.5 pF each) charge across the supply
and are then stacked on it, so that the top plate reaches four times the
supply and feeds the output through a rectifier. The two halves run in
antiphase, so a module transfers charge twice per clock period. Each
module behaves as a source of its no-load voltage behind an equivalent
resistance:

* V_NL = (4 + 4a + a^2)/(1 + 3a + a^2) vdd, about 3.9 vdd, where a is the
  bottom-plate ratio of the buckets (below 1.5%).
* Req = 3/(f C) with f C = 2 (2 MHz) Cb, about 52 kOhm per module and
  13 kOhm for the four.

The modules are clocked at 2 MHz, a quarter period apart, from the 8 MHz
input clock. Regulation is pulse skipping. A res_xhigh_po divider of
14 MOhm feeds a Schmitt-trigger comparator that holds the selected tap at
the 0.4 V reference, and the comparator gates the clocks of all four
modules together. A serial test interface can open the loop, force the
pumps on and enable one module at a time, and the output can then be read
at one twelfth on the monitor pin.

2. Pins
-------

The pins of the IP are listed below in the order of its netlist port list.

.. list-table::
   :header-rows: 1
   :widths: 12 10 50

   * - Pin
     - Type
     - Function
   * - vdd
     - Supply
     - Cell supply, 1.45 to 1.65 V
   * - vss
     - Ground
     - Ground
   * - clk
     - Input
     - Clock, 8 MHz
   * - vref
     - Input
     - Reference, 0.4 V
   * - sel0, sel1, sel2
     - Input
     - Output setting, code = 4 sel2 + 2 sel1 + sel0
   * - rst_n
     - Input
     - Test-mode reset, active low, gives normal operation. Pulled down
       inside the IP (at most 50 nA), so an open pin gives normal
       operation. Low or open until vdd is in range, never tied high
       (section 6.4)
   * - tm_clk
     - Input
     - Test clock, about 10 MHz
   * - tm_en
     - Input
     - Test frame enable
   * - tm_sdi
     - Input
     - Test frame data, most significant bit first
   * - mon
     - Output
     - Output voltage divided by 12 while the monitor is enabled,
       otherwise high impedance
   * - out
     - Output
     - Boosted supply, with an external 1 uF capacitor

3. Operation
------------

3.1 Output Setting
~~~~~~~~~~~~~~~~~~

The code on sel0 to sel2 selects one of eight divider taps, each at
0.4 V/(3.8 V + 0.1 V code) of the output. The settings are given below.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 14

   * - Code
     - sel2
     - sel1
     - sel0
     - out (V)
   * - 0
     - 0
     - 0
     - 0
     - 3.8
   * - 1
     - 0
     - 0
     - 1
     - 3.9
   * - 2
     - 0
     - 1
     - 0
     - 4.0
   * - 3
     - 0
     - 1
     - 1
     - 4.1
   * - 4
     - 1
     - 0
     - 0
     - 4.2
   * - 5
     - 1
     - 0
     - 1
     - 4.3
   * - 6
     - 1
     - 1
     - 0
     - 4.4
   * - 7
     - 1
     - 1
     - 1
     - 4.5

3.2 Regulation
~~~~~~~~~~~~~~

While the tap is below the reference the comparator runs all four modules.
Once the output has risen past the upper threshold the clocks stop at the
end of their current phase, and the output falls at the rate set by the
load until the lower threshold starts the next burst. The comparator's
hysteresis is 1.5 to 2.2 mV at the tap, about 17 to 25 mV at the output.
At light load the pauses grow long. In a pause only the clock input buffer
and the sampling flop switch, while the comparator, the divider and the
bias draw their static current.

4. Electrical Characteristics
-----------------------------

4.1 Operating Conditions
~~~~~~~~~~~~~~~~~~~~~~~~

The characteristics hold under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 8

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, vdd
     - 1.45
     - 1.55
     - 1.65
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - Clock, clk
     - 
     - 8
     - 
     - MHz
   * - Reference, vref
     - 
     - 0.4
     - 
     - V
   * - Output capacitor
     - 
     - 1
     - 
     - uF

The five simulated corners are tt_1v55_27c, ss_1v45_m40c, ss_1v45_105c,
ff_1v65_m40c and ff_1v65_105c. The slow corners pair ss transistors with
high-resistance and low-capacitance passives, and the fast corners pair
ff transistors with low-resistance and high-capacitance passives.

4.2 Characteristics
~~~~~~~~~~~~~~~~~~~

The table gives the figures of the last clean-clone sign-off run, which
the project's overview lists in its section 1 (Results), at the 4.5 V
code. Min and max are taken over the five corners, and typical is the
tt_1v55_27c figure. "Extracted" means that the pump modules were
simulated from the extracted layout and the other blocks from their
schematics. Each row also gives the limit of the specification.

.. list-table::
   :header-rows: 1
   :widths: 26 16 9 9 9 7 14 16

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Output voltage
     - 20 uA, 2 nF
     - 4.4902
     - 4.4962
     - 4.5068
     - V
     - 4.365 to 4.635
     - regulate, extracted
   * - Output voltage, mismatch
     - 20 uA, 4 samples at each corner
     - 4.4751
     - 
     - 4.5304
     - V
     - 4.365 to 4.635
     - regulate, extracted
   * - Setting error, codes 0 to 7
     - 20 uA, tt_1v55_27c
     - 0.005
     - 
     - 0.086
     - %
     - 3
     - regulate, extracted
   * - Output ripple
     - 20 uA, 2 nF
     - 21.9
     - 25.5
     - 39.5
     - mV
     - 80
     - regulate, extracted
   * - Efficiency
     - 20 uA
     - 51.1
     - 57.4
     - 58.0
     - %
     - at least 20
     - regulate, extracted
   * - Load at 4.4 V, loop forced on
     - ss_1v45_m40c, ss_1v45_105c
     - 76.8
     - 
     - 81.4
     - uA
     - at least 40
     - forced, extracted
   * - Load at 4.4 V, one module
     - ss_1v45_m40c, ss_1v45_105c
     - 19.8
     - 
     - 20.4
     - uA
     - at least 10
     - module, extracted
   * - Module no-load voltage, V_NL
     - fitted load line
     - 5.419
     - 5.841
     - 6.258
     - V
     - 
     - model bench, extracted
   * - Module resistance, Req
     - fitted load line
     - 41.9
     - 46.5
     - 51.9
     - kOhm
     - 
     - model bench, extracted
   * - Module efficiency against eq. (7)
     - 7.5 uA, fitted V_NL at the measured output
     - 1.00
     - 2.78
     - 4.42
     - points
     - 5 (stretch)
     - model bench, extracted
   * - Start-up to 4.05 V
     - 200 pF, no load, rst_n open
     - 4.85
     - 6.10
     - 7.99
     - us
     - 15
     - startup, extracted
   * - Start-up to 4.05 V into 1 uF
     - no load, slow corners
     - 24.6
     - 
     - 25.8
     - ms
     - 50
     - model, fitted to the extracted module
   * - Model against transistors
     - out at 30 uA, forced on
     - 0.41
     - 1.63
     - 2.93
     - mV
     - 50
     - model bench, extracted
   * - Supply current, regulated
     - no load, tt_1v55_27c
     - 
     - 4.31
     - 
     - uA
     - 10
     - idle, extracted
   * - Divider current
     - tc of res_xhigh_po put back
     - 0.236
     - 0.323
     - 0.455
     - uA
     - 0.5
     - regulate, extracted
   * - Output 5 us after a restart
     - out at the lower threshold, pumps discharged
     - 4.496
     - 4.500
     - 4.504
     - V
     - 4.365 to 4.635
     - restart, extracted
   * - Bias settling
     - 1 us supply ramp
     - 1.22
     - 1.40
     - 1.64
     - us
     - 5
     - bias, schematic
   * - Bias current
     - into the comparator's mirror
     - 158
     - 211
     - 287
     - nA
     - 100 to 400 (design)
     - bias, schematic

Note that ngspice drops the temperature coefficient of res_xhigh_po, so
the divider current is computed from the simulated string current with the
kit's tc1 and tc2 put back at the corner's temperature and sheet
resistance.

4.3 Curves
~~~~~~~~~~

The curves are drawn by doc/plot_datasheet.py from the sign-off run of
the table above, whose name each picture carries. The figure below gives
the regulated output (with the mismatch samples beside it), the
efficiency and the ripple at 20 uA at every corner.

.. image:: datasheet_corners.png
   :width: 100%

The forced-on load line of the four modules follows from the model
bench's V_NL and Req at each corner and the divider's draw. The points
are the transistor benches' regulated output at 20 uA and their load at
4.4 V.

.. image:: datasheet_load_line.png
   :width: 80%

Start-up into 1 uF follows the model's equation with the gain measured on
the extracted module below its fitted range, where the charge switches
lose gate drive. The points are the model bench's own t90 at the slow
corners.

.. image:: datasheet_startup_1u.png
   :width: 80%

Efficiency and ripple against load are not drawn, because every bench of
the sign-off runs at 20 uA alone.

4.4 Absolute Maximum Ratings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every switch that sees more than 1.8 V is a g5v0d10v5 device, whose gate
oxide is rated for 5.5 V, and the 1.8 V devices are rated for 1.95 V
(SkyWater SKY130 PDK documentation, Device Details, operating voltages of
the 1.8V and 5.0V/10.5V FETs). With vdd present no gate sees more than
out - vdd, and with vdd at 0 V a gate can see out itself. The output is
therefore limited as given below.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 40

   * - Parameter
     - Max
     - Unit
     - Condition
   * - out - vdd
     - 5.5
     - V
     - 
   * - out with vdd at 0 V
     - 5.5
     - V
     - Except for at most 4 us while the load board discharges out
       (2 nF through 20 kOhm) as it removes the supply

In operation the devices stay within their ratings. Over the regulate,
restart and forced runs of the five corners (extracted module) the largest
gate voltage of a g5v0d10v5 device was 4.07 to 4.54 V and that of a 1.8 V
device 1.53 to 1.81 V, the latter in a restart from the lower threshold at
ff_1v65_m40c.

The exception covers a supply removed during a module read (section 5.3).
Module reads are made at vdd = 1.45 V, where a module can reach the no-load
voltage of the stack-up equation, 5.70 V with a = 0.009. The stress bench
starts there with module 0 running alone, monen high and the divider at
code 7, and lets vdd fall to 0 V in 200 ns while the load board closes a
20 kOhm path from out. The control pins and the module clock come from
logic on vdd and fall with it. The results are given below (stress bench,
extracted module and schematic divider, five corners at vdd = 1.45 V).

.. list-table::
   :header-rows: 1
   :widths: 46 16 10 28

   * - Figure
     - Result
     - Unit
     - Corner of the worst
   * - Time any oxide sees more than 5.5 V
     - 1.23 to 3.29
     - us
     - ss_1v45_m40c
   * - Largest g5v0d10v5 gate voltage
     - 5.67 to 5.78
     - V
     - ss_1v45_m40c
   * - Largest 1.8 V device gate voltage
     - 1.58 to 1.64
     - V
     - ff_1v65_m40c

The oxide that stays over 5.5 V is that of the stacked half's rectifier,
between its gate on the other half's t3, now at 0 V, and its switched
well, which the last stack-up leaves 0.1 to 0.25 V above out and which
then falls with out through the load board's path. The time
grows with the capacitor on out as RC ln(V_NL/5.5), so a load board with
more capacitance needs a lower discharge resistance to stay within the
rating.

5. Test Mode
------------

5.1 Frames
~~~~~~~~~~

The tester shifts 8-bit frames into the test logic, most significant bit
first, on rising edges of tm_clk while tm_en is high. A frame takes effect
on the first rising edge of tm_clk after tm_en falls, and only if exactly
eight bits were shifted and its high nibble is the key 0xA. Other frames
and unknown modes are ignored. rst_n low gives mode 0 at once, and every
output of the logic is registered.

5.2 Modes
~~~~~~~~~

The low nibble of a frame selects one of the modes below.

.. list-table::
   :header-rows: 1
   :widths: 10 34 10 12 10 10

   * - Mode
     - Function
     - force
     - en[3:0]
     - monen
     - bleed
   * - 0
     - Normal operation
     - 0
     - 1111
     - 0
     - 0
   * - k = 1 to 4
     - Module k-1 alone, loop open
     - 1
     - one-hot k-1
     - 1
     - 0
   * - 5
     - Every module, loop open
     - 1
     - 1111
     - 1
     - 0
   * - 6
     - Discharge
     - 0
     - 0000
     - 1
     - 1

In modes 1 to 5 the enabled modules run whatever the comparator says, and
the output rises towards their no-load voltage. In mode 6 every module
stops and a bleed of about 10 uA discharges the output.

5.3 Test Conditions
~~~~~~~~~~~~~~~~~~~

Modules are read at the test supply of 1.45 V, the low end of the supply
range, where out rises least in modes 1 to 5. Every module read is made
under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 34 50

   * - Condition
     - Value
   * - Supply, vdd
     - 1.45 V
   * - Tester's input on mon
     - At least 1 GOhm, at most 10 pF
   * - Capacitance on out
     - Pad and probe only, about 5 pF, no output capacitor
   * - Load board's discharge path on out
     - 20 kOhm to vss, closed in mode 6 and whenever the supply is
       removed, open in modes 1 to 5
   * - Back-end supplied from out
     - Off

With the loop open and no load, out rises to the no-load voltage of the
enabled modules. At 1.45 V the stack-up equation of section 1 gives
5.70 V, more than the back-end's 5 V devices may see, so the back-end
must be off during module reads. The load board closes its discharge
path before it removes the supply and leaves it closed while the supply
is off, so that out does not keep its charge on the IP's devices with
vdd at 0 V. With the path closed out falls from its read level to below
0.2 V within 1 us. The absolute maximum ratings give the limits of out
and of out - vdd.

5.4 Module Read
~~~~~~~~~~~~~~~

A module is read from a discharged output, so that a weak module read
after a strong one shows its own no-load voltage. The tester reads module
k-1 in mode k as follows:

1. Send mode 6 with the discharge path closed, and wait until 12 mon is
   below 3 V. mon lags out, so out is then near 0 V. After a read at
   1.45 V this takes about 6 us.
2. Open the discharge path and send mode k.
3. Read 12 mon three times, each averaged over 1 us, ending 9, 13 and
   17 us after mode k takes effect (m1, m2, m3). out has settled by the
   first read, while the monitor still settles behind its source
   impedance (section 6.2). V_NL is the level that the three reads point
   to, m3 + (m3 - m2)^2/((m2 - m1) - (m3 - m2)). The three reads give V_NL
   within 1% only when 12 mon starts near 2.4 V as mode k takes effect,
   as in the testmode run of section 5.5. A read that starts with mon at
   0 V, as the first read after power-up does, meets step 1 at once but
   fails this and reads high.
4. After the last module, send mode 6 with the discharge path closed
   until 12 mon is below 3 V, then mode 0.

The stopped modules keep one half of their buckets stacked on out
through the rectifiers. These halves follow out down to about vdd + 0.7 V
during a discharge, where their rectifiers turn off, and load out again
once it rises past that level. Fast steps of out also reach the monitor
through the divider's speed-up capacitor, about 2% of the step, within
the first microsecond.

5.5 Simulated Read
~~~~~~~~~~~~~~~~~~

The testmode bench runs steps 2 and 3 for module 0 on boost_top with no
load, at the test supply of 1.45 V with the tt_1v55_27c models, the pump
modules from their extracted layout and ctrl as its routed netlist. It
starts where step 1 leaves the part after another module's read: out
at 0 V, each stopped half at the levels that a discharge leaves, and the
monitor lagging at 3 V/12. mon shares its charge with the tap's side of
the string when the run's own mode 6 frame enables it, so 12 mon is 2.36 V
when mode 1 takes effect. The results below are those of that run in the
last clean-clone sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 40 12 10 14 24

   * - Figure
     - Result
     - Unit
     - Limit
     - Source
   * - out, module 0 alone, no load, at the reads
     - 5.451
     - V
     - 
     - testmode, extracted
   * - 12 mon from the three reads against out
     - 0.007
     - %
     - at most 1
     - testmode, extracted
   * - Lag of the last read behind that level
     - 11.7
     - %
     - 
     - testmode, extracted
   * - Time constant of the monitor
     - 11.6
     - us
     - 
     - testmode, extracted
   * - Clock edges of modules 1 to 3 while module 0 is selected
     - 0
     - 
     - 0
     - testmode, extracted

The 1 GOhm input on the 1.07 MOhm tap reads 0.11% low, and the
extrapolation adds an error of the same size and either sign, which
moved its result by 0.16 points between two earlier runs of this bench
that differed only in the comparator's start state. A single read at the
third read's time would be 11.7% low. The module's output of 5.451 V at
the reads lies 4.3% below the stack-up equation with a = 0.009. In an
earlier run of the same bench continued to 80 us with coarser numerics,
out rose to 5.484 V 22 us after mode 1 and stayed there (design notes 65
and 76), so the read of step 3 may lie up to 0.9% below a later level.
The bench fails a read whose out does not settle within 5% of the
equation, so a loop left closed or a dead module cannot pass, and it
fails a read that starts with out or 12 mon at 3 V or above.

6. Application Notes
--------------------

6.1 Output Capacitor and Start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 1 uF capacitor is placed on out. From 0 V the four modules charge it
through their equivalent resistance in parallel, about 13 kOhm at the
slow corner, but at low out the charge switches lose gate drive, and a
module gives only 0.39 to 0.49 of its load line's current at 0 V and
0.87 to 0.93 of it at 3 V. The model, fitted to the extracted module at the corner with that
low-out gain, reaches 90% of the 4.5 V setting in 25.8 ms at ss_1v45_m40c
and 24.6 ms at ss_1v45_105c, against the specification's 50 ms. A load
drawn during start-up slows it by the share of the pumps' current that
it takes.

6.2 Monitor Input
~~~~~~~~~~~~~~~~~

The tester's input on mon must be at least 1 GOhm with at most 10 pF.
The monitor tap lies on the divider string with 369.8 um of res_xhigh_po
below it and 4071.9 um above it, so its source impedance is 7.6% of the
string's resistance, about 1.07 MOhm. A 1 GOhm input therefore reads
0.11% low and a 100 MOhm input about 1.1% low. With 10 pF the monitor
settles with a time constant of 11.4 us (testmode run), and a smaller
input capacitance shortens it. The read times of section 5.4 hold for any
input within these limits only when 12 mon starts near 2.4 V as the
module is selected (section 5.4, step 3).

6.3 Back-end During Test
~~~~~~~~~~~~~~~~~~~~~~~~

The back-end supplied from out must be off in modes 1 to 5, because out
then rises to the module's no-load voltage, up to 5.70 V at the 1.45 V
test supply (section 5.3). Mode 1 to 5 must never be sent at a higher
supply, where out would rise further. The production test leaves the part
in mode 6 and then mode 0 before the back-end is powered.

6.4 Reset Input at Power-Up
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The test logic has no power-on reset of its own, so rst_n sets its state
when the supply comes up. A 55 MOhm res_xhigh_po string inside the IP
pulls rst_n to vss, and an open pin holds the logic in reset, which is
normal operation (mode 0). rst_n must be low or open until vdd is in
range, and it must never be tied high. With rst_n high while vdd ramps,
the registers of the test logic power up in any state, among them a
forced mode in which out rises to a module's no-load voltage (up to
6.2 V) and a state with every module off and the bleed on. The tester or
the chip releases reset by driving rst_n high with a logic driver once
vdd is in range, and the pull-down then draws at most 50 nA from it.

During a 1 us supply ramp the pull-down is too slow to set the level of
an open pin, which follows the split of its capacitances to vdd and vss
instead. An open rst_n therefore holds reset only if its connection stays
within the figures below, which the rst_pin and startup benches load the
pin with. The protection diodes of a bonded pad usually put similar
capacitance to both rails, so a pad on rst_n must be driven low until vdd
is in range.

.. list-table::
   :header-rows: 1
   :widths: 50 12 10

   * - Connection of an open rst_n
     - Value
     - Unit
   * - Capacitance of its routing to vss
     - 200
     - fF
   * - Capacitance of its routing to vdd, at most a quarter of that to vss
     - 50
     - fF
   * - Leakage into the pin, at most
     - 5
     - nA

The results below come from two benches at the five corners. The rst_pin
bench runs the pull-down string, the kit buffer on rst_n and the load
above through a 1 us ramp from 0 V, and drives a second such pin high with
a kit tristate buffer from 4 to 24 us before letting go of it. The
startup bench runs boost_top from 0 V with rst_n open and the same load
until the loop first stops the pumps. Levels are given as shares of the
buffer's switching threshold at the supply of the same instant, which is
0.618 V at ss_1v45_m40c and 0.779 V at ff_1v65_105c once vdd is in range.
The buffer's output is judged from the moment the buffer drives it low,
because below that supply it has no logic level. ngspice drops the
resistor's temperature coefficient, and the kit's is put back where it
makes a figure worse (the current at 105 C, the steady level at -40 C).
Typical is the tt_1v55_27c figure.

.. list-table::
   :header-rows: 1
   :widths: 30 18 8 8 8 10 10 18

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Pull-down current
     - rst_n driven high
     - 22.7
     - 28.0
     - 42.0
     - nA
     - 50
     - rst_pin, schematic
   * - Open pin and buffer output, highest level
     - ramp and after
     - 35.8
     - 44.0
     - 51.3
     - % of threshold
     - 100
     - rst_pin, schematic
   * - Open pin, steady level
     - 5 nA leakage
     - 30.3
     - 39.7
     - 60.7
     - % of threshold
     - 100
     - rst_pin, schematic
   * - Pin let go, level 50 us later
     - 5 nA leakage
     - 39.8
     - 52.3
     - 67.4
     - % of threshold
     - 100
     - rst_pin, schematic
   * - Pin let go, time to fall below the threshold
     - 5 nA leakage
     - 15.8
     - 20.5
     - 27.0
     - us
     - 
     - rst_pin, schematic
   * - Supply from which the buffer drives its output low
     - 1 us ramp
     - 0.41
     - 0.73
     - 1.03
     - V
     - 
     - rst_pin, schematic
   * - rst_n and buffer output at power-up, highest level
     - boost_top, rst_n open
     - 35.8
     - 38.9
     - 43.8
     - % of threshold
     - 100
     - startup, extracted
   * - Test-logic outputs out of mode 0 after the ramp
     - boost_top, rst_n open
     - 0
     - 0
     - 0
     - 
     - 0
     - startup, extracted

In the startup runs the test logic's outputs hold mode 0 from a supply of
0.41 V (ff_1v65_105c) to 0.98 V (ss_1v45_m40c) on, within the ramp, and
the loop first stops the pumps 6.27 to 10.86 us after the ramp starts.
"Extracted" means that the pump modules were simulated from the extracted
layout and the other blocks, the pull-down and the kit buffers from their
schematics.
