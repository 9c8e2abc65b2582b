# laostackpump: 4.5 V boost supply for SKY130

laostackpump is a charge-pump boost supply IP in SKY130 for an industrial
sensor-node chip. It runs from one 1.55 V primary cell (1.45 to 1.65 V,
-40 to 105 C) and regulates its output to one of eight settings from 3.8 to
4.5 V. Four identical three-stage stack-up pump modules, clocked a quarter
period apart at 2 MHz, are gated on and off together by a Schmitt-trigger
comparator that watches a res_xhigh_po divider of the output (pulse
skipping). The circuits are hand-written SPICE on the kit's devices, and
the pump module is drawn in Magic and simulated from its extraction.

```
 clk 8 MHz -> clkgen -> ck0..ck3 (2 MHz, 0/90/180/270 deg) -> pump_module x4 -> out
                ^ run_k = en_k & (pump_on | force)                         |
 force, en0..3 -+                                                          |
 pump_on <- comparator <- tap <- divider (14 MOhm, 8 taps, speed-up cap) <-+
              ^ vref 0.4 V     ^ sel0..2         monen -> mon (out/12), bleed
              bias (beta multiplier) -> comparator tail
```

clkgen samples pump_on (or force) on the falling clock edge, and that
sample gates the clock of its Johnson counter and module flops, so in a
pause only the input buffer and the sampling flop switch. Its flip-flop is
written once in ip/flop.spice.

## 1 Results

The figures below come from the clean-clone run of `.ci/run` described
under CPU time, each from the bench and corners named. "Extracted" means
that the four pump modules were simulated from the extracted layout
(capacitance only, the fingers of each transistor merged into one device
by layout/merge_fingers.py) and the other blocks from their schematics. Rows are the
specification's and sit at the 4.5 V code unless a code is given.

| Row | Limit | Result | Netlist | Run |
|---|---|---|---|---|
| codes_tt, each code against its setting | at most 3% | 0.005 to 0.086% | extracted pump module | regulate, tt_1v55_27c, codes 0 to 7 (codes 0 to 6 over one whole cycle) |
| vout_20u, output at 20 uA | 4.365 to 4.635 V | 4.4902 to 4.5068 V | extracted pump module | regulate, five corners |
| vout_20u_mismatch | 4.365 to 4.635 V | 4.4751 to 4.5304 V, 20 of 20 samples | extracted pump module | regulate, four fixed-seed samples at each corner |
| load_4v4, load at 4.4 V, forced on | at least 40 uA | 76.8 to 81.4 uA | extracted pump module | forced, ss_1v45_m40c and ss_1v45_105c, from 1 us once the module pairs agree within 5% |
| module_load_4v4, one module at 4.4 V | at least 10 uA | 19.8 to 20.4 uA | extracted module | module, ss_1v45_m40c and ss_1v45_105c |
| efficiency_20u | at least 20% | 51.1 to 58.0% | extracted pump module | regulate, five corners |
| ripple_2n, 20 uA into 2 nF | at most 80 mV | 21.9 to 39.5 mV, samples 20.6 to 42.6 mV | extracted pump module | regulate, five corners and 20 samples |
| divider_current, tc put back | at most 0.5 uA | 0.236 to 0.455 uA | extracted pump module | regulate, five corners |
| startup_200p, 0 V to 4.05 V | at most 15 us | 4.85 to 7.99 us | extracted pump module, routed ctrl in Icarus | startup, boost_top with rst_n open, five corners |
| idle_current, no load | at most 10 uA | 4.31 uA | extracted pump module | idle, tt_1v55_27c |
| bias_startup | at most 5 us | 1.22 to 1.64 us | schematic | bias, five corners |
| restart_4v4 (project row), out 5 us after a restart from the lower threshold | 4.365 to 4.635 V | 4.496 to 4.504 V | extracted pump module | restart, five corners |
| pump_on_edge (project row) | at most 10 ns | 4.03 to 4.07 ns, samples 3.34 to 4.07 ns (bounded by the time step, below) | extracted pump module | regulate, five corners and 20 samples |
| pump_on_glitches (project row) | 0 | 0, samples 0 | extracted pump module | regulate, five corners and 20 samples |
| startup_1u, 0 V to 4.05 V into 1 uF | at most 50 ms | 25.8 and 24.6 ms | model fitted to the extracted module | model, ss_1v45_m40c and ss_1v45_105c |
| model_agreement, out at 30 uA forced on | at most 50 mV | 0.41 to 2.93 mV | model against the extracted pump module | model, five corners, core window once the module pairs agree within 5% |
| vnl_equation, module V_NL against the stack-up equation | at most 5% | 3.71 to 4.75% | extracted module | model, five corners |
| req_equation, module Req over 3/(f C) | 0.8 to 1.5 | 0.935 to 0.948 | extracted module | model, five corners |
| testmode_monitor, 12 mon against out | at most 1% | 0.007% | extracted pump module, routed ctrl in Icarus | testmode, tt_1v55_27c models at the 1.45 V test supply, 12 mon at 2.36 V as module 0 is selected |
| testmode_isolation, edges on the other modules | 0 | 0 | extracted pump module, routed ctrl in Icarus | testmode, tt_1v55_27c models at the 1.45 V test supply |
| logic_bench, failed checks | 0 | 0 | ctrl RTL around the model | logic |
| logic_reset, unknown outputs after reset | 0 | 0 | ctrl RTL | logic |
| flow_setup, flow_hold, worst slack at slow and fast, 5% derate | at least 0 ns | 45.55 ns setup, 0.135 ns hold | routed ctrl | flow |
| flow_route, routing violations | 0 | 0 | routed ctrl | flow |
| bias_current (project row), final current of the reference | 100 to 400 nA | 158 to 287 nA | schematic | bias, five corners |
| startup_rst_level (project row), rst_n and its buffer's output over the buffer's threshold | at most 100% | 35.8 to 43.8% | extracted pump module, routed ctrl in Icarus | startup, five corners |
| startup_mode (project row), ctrl outputs out of mode 0 | 0 | 0 | extracted pump module, routed ctrl in Icarus | startup, five corners |
| rst_ramp_level, rst_leak_level, rst_release_level (project rows), open rst_n over the buffer's threshold | at most 100% | 35.8 to 51.3%, 30.3 to 60.7%, 39.8 to 67.4% | schematic | rst_pin, five corners |
| rst_pulldown_current (project row), rst_n driven high | at most 50 nA | 22.7 to 42.0 nA | schematic | rst_pin, five corners |
| regulate_g5_gate, restart_g5_gate, forced_g5_gate (project rows) | at most 5.5 V | 4.09 to 4.54 V, 4.09 to 4.54 V, 4.07 to 4.11 V | extracted pump module | regulate, restart (five corners), forced (slow corners) |
| regulate_lv_gate, restart_lv_gate, forced_lv_gate (project rows) | at most 1.95 V | 1.53 to 1.76 V, 1.59 to 1.81 V, 1.60 V | extracted pump module | regulate, restart, forced |
| regulate_well_forward, restart_well_forward, forced_well_forward (project rows) | at most 0.3 V | 0.67 to 0.83 V, 0.61 to 0.83 V, 0.65 to 0.81 V (not met; pending list) | extracted pump module | regulate, restart, forced |
| stress_oxide_time (project row), oxide over 5.5 V after vdd collapses in a module read | at most 4 us | 1.23 to 3.29 us | extracted module, schematic divider | stress, five corners at 1.45 V |
| stress_g5_peak, stress_lv_gate (project rows) | at most 5.9 V, 1.95 V | 5.67 to 5.78 V, 1.58 to 1.64 V | extracted module, schematic divider | stress, five corners at 1.45 V |
| load_4v4_stretch | at least 60 uA | 76.8 to 81.4 uA | extracted pump module | forced, slow corners |
| ripple_2n_stretch | at most 30 mV | 21.9 to 39.5 mV (not met at ff_1v65_m40c, 39.5 mV, and ff_1v65_105c, 37.4 mV; pending list) | extracted pump module | regulate, five corners |
| efficiency_equation (stretch), module efficiency at 7.5 uA, its share of 30 uA, against eq. (7) with the fitted V_NL at the measured output | at most 5 points | 1.00 to 4.42 points | extracted module | model, five corners |

The real-number model (model/boost_model.sv) integrates the output node
with each module as its V_NL behind its Req, scaled below the fitted range
by a gain measured on the extracted module with out held at 0 to 4 V,
and with the divider, the comparator's thresholds and delay, and clkgen's
gating. The model bench fits it at each corner from runs of one extracted
module, runs the four modules forced on at 30 uA on transistors beside
it, and runs it into 1 uF. Its efficiency figure compares the module
with eq. (7) of "A 1.5-to-5 V Converter for a Battery-Powered
Activity-Dependent Intracortical Microstimulation SoC" (section III),
evaluated with the fitted V_NL at the measured output. The holds and the
core run take trtol = 1, because at the default a 5 ns step over a
module's stack release moved up to 0.4 pC a transfer and could flip
clkgen's counter (design notes 70 to 74). The test-mode logic (rtl/ctrl.sv) goes through
the stock OpenROAD flow, and the testmode bench runs boost_top with the
routed netlist of ctrl in Icarus through d_cosim, each pin through a kit
buffer.

divider_ua is the string current with the kit's tc1 and tc2 of
res_xhigh_po put back from the corner's temperature and sheet resistance,
because ngspice drops them from that resistor's model.

Every core run starts regulated: the supply holds its value from the
operating point, clkgen's flops are set to a pause, and the buckets sit at
the levels that the last transfer leaves. The regulate run starts in the
pause with out 5 mV above its setting and the comparator off, so its first
burst is the loop's own. The divider forgets a burst within one pause (the
speed-up capacitor's common plate carries no string current), so that
burst is already a steady one. A mismatch sample whose lower threshold
lies above the start turns on at once, and that opening burst is not
counted. The code-7 run stops 0.6 us after the loop's third burst start at
every corner and sample, and meas/bursts.py takes the figures over the two
whole cycles between the last three. The runs of codes 0 to 6, which give
only code_err_pct, stop after the second and measure one whole cycle. The idle run opens with a burst from 15 mV
below the setting instead, and the forced run starts at 4.4 V with the loop
forced on. forced and the model bench's core run take each module's
current from a 0 V source in its output leg (benches/sensed_core.inc,
boost_core with those sources, which a test holds equal to
ip/boost_core.spice otherwise), and meas/pairs.py opens their window on
the first module period after which every pair of modules agrees within
5%. A run whose pairs never agree fails. meas/bursts.py fails a run
when the first trough lies further than one packet (the output step of
one transfer instant, measured in the run) from the later troughs, or when
fewer than two whole cycles are there. It also prints edge_ns, the slowest
10% to 90% time of any pump_on edge, and glitches. meas/warmstart.py fails
a run whose preset nodes start more than 20 mV off their levels.

The idle figure is made from one burst cycle without simulating the whole
pause, which lasts about 125 us at tt_1v55_27c. The run lasts 9 us and
opens with the burst. meas/bursts.py checks that the supply current and
out's slope are constant over the two halves of the pause after 2 us of
settling (within 5% and 10%), takes the rest of the pause from out's slope
down to its level at the burst start, and averages the burst's charge and
the pause current over that whole cycle.

rst_n is pulled down inside boost_top by 55 MOhm of res_xhigh_po
(ip/rst_pulldown.spice), so an open pin holds ctrl in reset, which is
normal operation. The startup bench runs boost_top from 0 V with rst_n
open and the pin load that the datasheet gives it, and goes on until the
loop has stopped the pumps once with out within 1% of its setting. It
fails unless the pin and its buffer's output stay below the buffer's
threshold and ctrl's outputs stay in mode 0. The short rst_pin bench
judges the pin alone at every corner: through the supply ramp, with 5 nA
of leakage from vdd, and after a driver lets go of it, and it gives the
pull-down's current with the pin driven high. The bias bench counts a
current outside the designed 100 to 400 nA as not settled, so a reference
that never starts fails bias_startup.

Module reads are made at the 1.45 V test supply. The testmode bench starts
where a discharge after another module's read leaves the part (out at 0 V,
12 mon at 3 V), sends mode 6 and then mode 1 through ctrl on real edges,
and reads as the tester does: three 1 us reads 9, 13 and 17 us after
mode 1, with the monitor's single-pole settling extrapolated from them.
The extrapolation is within 1% only from 12 mon near 2.4 V at the
selection, as in this run; from mon at 0 V, as in the first read after
power-up, it reads high (datasheet, section 5.4). The model's mon settles
towards v/12 through the tap's 1.07 MOhm into the tester's 10 pF.

regulate, restart and forced save the nets of modules 0 and 1
(benches/stress_saves.inc), and meas/stress.py takes the largest
gate-to-source, gate-to-drain or gate-to-bulk voltage of each device class
and the largest lift of a p+ region over its pumped well. restart starts
at the corner's lower threshold of the 4.5 V code, 4.477 to 4.488 V, with
every bucket and driver output at 0 V. The stress bench lets vdd collapse
from 1.45 V to 0 during a module read, with out at the stack-up equation's
no-load voltage (5.70 V) and the load board's 20 kOhm discharge closing as
the supply goes.

The drawn module is 407 um by 222 um. Its bottom-plate ratios from the
extraction are given below, parasitic capacitance of each bucket's lower
plate over the bucket's 14.54 pF at typical.

| Bucket | To vss | To other nets | Ratio, typical | Ratio, low capacitance |
|---|---|---|---|---|
| b1_a, b1_b | 126.0 fF | 5.6 fF | 0.90% | 1.02% |
| b2_a, b2_b | 120.0 fF | 12.2 fF | 0.91% | 1.03% |
| b3_a, b3_b | 122.2 fF | 10.4 fF | 0.91% | 1.03% |

Magic also reports 647.6 fF from metal 4 over metal 3 between the two
plates of every bucket, which the MIM top plate shields in silicon. It is
left out of the ratios above but stays in the extracted netlist, so every
bucket is about 4.5% large in the extracted runs (pending list).

![Pump module layout](doc/pump_module_layout.png)

## 2 CPU time

CI may run on a machine with two cores and must finish in 120 minutes,
so the whole sign-off run must stay within 180 CPU-minutes. The table
gives the time of one run of each bench, at tt_1v55_27c unless a corner
is named, and the runs of each bench in all, from the same clean-clone
run on 8 cores.

| Bench | Simulated time | One run | Runs and time in all |
|---|---|---|---|
| regulate | from a pause to 0.6 us after the loop's third burst start (one burst more where the run opens with one), 8.0 to 12.1 us; codes 0 to 6 to the second | 124 s, 82 to 102 s for codes 0 to 6 | 33 runs, 78.5 min |
| startup | boost_top from 0 V to the loop's first stop near the setting, 5.9 to 11.1 us | 178 s | 5 runs, 16.9 min |
| restart | 5 us | 76 s | 5 runs, 7.4 min |
| forced | 5 us, window from 1 us once the module pairs agree | 172 s at ss_1v45_m40c | 2 runs, 5.7 min |
| idle | 9 us | 93 s | 1 run, 1.6 min |
| bias | 20 us | about 1 s | 5 runs, and 10 more for the two planted faults |
| rst_pin | 74 us, pin bench alone | 5 s | 5 runs, 0.4 min, and 5 more for the planted fault |
| stress | 6 us, one module and the divider | 11 s | 5 runs, 0.8 min |
| model | 12 or more one-module holds of 2.5 us and a 2.5 us forced core run, all at trtol 1, and the model in Icarus | 286 s | 5 runs, 24.7 min, and 2 more for the planted fault |
| testmode | 19 us, the two frames and 17 us of read, at trtol 3 | 595 s | 1 run, 9.9 min |
| logic | Icarus, RTL | 4 s | 1 run, and 1 more for the planted fault |
| flow | reads the reports of `make flow`, which takes about 2.7 minutes before the sign-off | under 1 s | 1 run |
| module | 8 us, one module | 13 s at ss_1v45_m40c | 2 runs, 0.4 min |

Each time is the elapsed time of the run in that sign-off, where every
ngspice run has one thread and at most eight run at once, so it stands for
the run's CPU time. The whole `.ci/run` took 154.9 CPU-minutes (User time
of `/usr/bin/time -v`, clean clone of revision 79ec5c0, empty HOME) and
36.9 minutes on 8 cores, within the 180 that a 2-core CI machine allows.
A later clean-clone run of revision 80ff877, which changed only documents
and shared two helper functions between scripts, took 154.5 CPU-minutes
and 34.7 minutes with the same figures. The last clean-clone run, of
revision 6a3e9ff, which changed only documents, took 54.2 CPU-minutes
(User time 3254.6 s) and 13.5 minutes on 8 cores of a faster host, with
the same figures; the table's times are those of the run of 79ec5c0.
The five planted faults of the boost configuration took 9.2 minutes on 8
cores. No run took more than 9.9 minutes (testmode, 595 s).

The regulate deck keeps ngspice's default trtol of 7, which ngspice would
otherwise cut to 1 for the whole circuit because the deck's burst counter
is an XSPICE device. That halves its timepoints. ngspice then crosses a
pump_on edge in one time step of up to 5 ns, so edge_ns reads the step
(about 4 ns) where the edge itself takes about 1 ns. A slower edge or a
plateau spans several steps and is measured.

## 3 Running it

The sign-off tool `signoff` is required; the project builds on it and does
not ship it. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the open list, signoff/pending, which the
test command prints. ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD
with its stock flow under `$FLOW_HOME`, and the SKY130 kit under
`$PDK_ROOT` are required too.

| Command | What it does |
|---|---|
| `make regulate` | Main job: the regulate bench at tt_1v55_27c, printing its figures |
| `make test` | Measurement tests, the layout, every configuration through `signoff run`, then the open items |
| `make bench BENCH=startup CORNER=ss_1v45_m40c` | One bench at one corner |
| `make layout` | The pump module's GDS under build/layout/ |
| `make extract` | The pump module's extraction with each transistor's fingers merged, as the core benches simulate it |
| `make layout-png` | The layout picture in doc/ |
| `make flow` | ctrl through the stock OpenROAD flow (sky130hd, slow and fast corners), routed netlist and reports under build/flow/ |
| `make logic` | The test-mode logic's bench around the real-number model and its reset test, in Icarus |

On a fresh machine, `bash .ci/run` installs what is missing (make,
python3, patch and pytest), checks the machine's tools and runs
`make test`. Block benches and the crossing corners are run by hand, for
example `signoff sim benches/crossings.toml module --corner
ff_1v45_105c`. pump_block simulates the extracted module; on the schematic it
needs `--schematic --at extracted=0`, because inner node names differ.
`signoff sim signoff/boost.toml module_charge --corner tt_1v55_27c`
holds one extracted module at eq. (1)'s no-load voltage and prints the
charge of every switch terminal on a pumped net in each interval of the
period, weighted by its cost at out (design note 66). No row names it, so
the sign-off run leaves it out.

## 4 Files

| Folder | Contents |
|---|---|
| ip/ | One block a file: bias, clkgen with flop, comparator, divider, lsdrv, phasegen, pump_module, rst_pulldown, boost_core that wires them, and boost_top, boost_core with ctrl |
| layout/ | pump_module.tcl, the module drawn from the kit's generators, and the picture script |
| rtl/ | ctrl.sv, the test-mode logic |
| tb/ | ctrl's bench around the real-number model, its reset test, and logic.sh that runs both in Icarus |
| flow/ | flow.sh with config.mk and ctrl.sdc for the stock OpenROAD flow, flow_figures.py, and ctrl_cosim.v for d_cosim |
| model/ | boost_model.sv, the real-number model, its bench wrapper, and model_bench.py with load_line.py that fit it per corner |
| benches/ | ngspice decks of the rows and the block benches, the warm start, the model bench's decks, and crossings.toml |
| meas/ | bursts.py (whole burst cycles), warmstart.py (preset check), pairs.py (module pair balance), testmode.py (monitor read), stress.py (gate voltage and well forward bias), rst_pin.py (rst_n at power-up) and module_charge.py (no-load charge of each switch, run by hand) |
| tests/ | pytest tests of the measurement, fitting and flow scripts, and faults/ with the planted bugs |
| signoff/ | boost.limits.toml and pump_module.limits.toml (locked copies), boost.toml, pump_module.toml, pending |
| doc/ | datasheet.rst with plot_datasheet.py and its curves, design_review.rst, design_notes.rst and the layout picture |
