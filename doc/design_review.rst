Design Review
=============

The plan of the boost supply was reviewed before circuit work for ordinary
operation, limits and mode changes, and budgets, once more for start-up,
restart and the production test, and again after the first sign-off run
changed the plan. The tables below keep each failing case, its severity,
the fix taken and the run that covers it. Each figure names its bench and
corner and says whether it comes from the schematic or from the extracted
pump module. "Sign-off run" is the clean-clone run of ``.ci/run`` whose
figures the README gives.

1. First Review
---------------

The first review found nine faults in the plan. The table gives each
finding with its severity, the fix in the design and the run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - 1
     - Comparator headroom. A pfet_01v8 pair at a 0.5 V common mode leaves
       the tail in triode at ss, 1.45 V, -40 C, so the delay grows and the
       ripple row misses there.
     - Blocks ripple_2n and vout_20u at ss, cold
     - vref is 0.4 V. The pair is pfet_01v8_lvt with its well on the tail.
     - comparator_block prints tail_vsd_mv, 409 mV at ss_1v45_m40c.
       regulate runs at every corner and sample (ripple_2n, vout_20u),
       24.6 mV at ss_1v45_m40c in the sign-off run (extracted module).
   * - 2
     - Charge-switch drive. An NMOS from vdd to t1..t3 driven one vdd above
       its source has about 1.3 V of threshold against 1.45 V of drive at
       ss, cold.
     - Blocks load_4v4 and req_equation at ss, cold
     - One lsdrv per half drives the three charge switches from the other
       half's t2, so the gate swings two vdd above the source.
     - pump_block prints charge_vgs_4v4_v, 1.33 V at ss_1v45_m40c
       (extracted). forced gives 80.5 and 75.7 uA at ss_1v45_m40c and ss_1v45_105c
       (load_4v4, extracted), and module gives 20.2 and 19.5 uA for one module
       (module_load_4v4). The model bench gives req_ratio 0.90 to 0.96 at the
       five corners (req_equation, extracted).
   * - 3
     - Non-overlap at the gates. The 3 ns gap of phasegen alone is eaten by
       the drivers of the upper switches.
     - Can block load_4v4 and efficiency_20u
     - phasegen takes its NOR feedback from the final phase outputs, and the
       upper switches are timed at their gates.
     - pump_block prints gap_upper_ns, gap_bottom_ns and gap_rectifier_ns,
       at least 11.3, 13.7 and 4.7 ns at the five corners (extracted).
   * - 4
     - Ripple budget at ff. Coincident packets, hysteresis, overdrive and
       undershoot add up to 73 to 109 mV.
     - Blocks ripple_2n at ff
     - Comparator delay and hysteresis specified at the tap, one sampling
       stage in clkgen (about 62 ns), and a speed-up capacitor from out to
       the tap.
     - regulate at every corner and sample, 24.5 to 42.0 mV at the five
       corners and 23.9 to 45.5 mV over the 20 samples in the sign-off
       run (ripple_2n, extracted). comparator_block prints both ramp delays.
   * - 5
     - Divider current at ff, 105 C. ngspice drops the temperature
       coefficient of res_xhigh_po and prints 0.44 uA where silicon draws
       0.53 uA.
     - Misses a limit in silicon while the run passes
     - The string is 14 MOhm. regulate prints divider_ua with the kit's tc1
       and tc2 put back from the corner's temperature and sheet resistance.
     - regulate gives 0.455 uA at ff_1v65_105c in the sign-off run
       (divider_current).
   * - 6
     - Rectifier well. A well tied to out is forward-biased by up to 1.9 V
       at each stack-up, and in silicon that current goes to the substrate.
     - Load and efficiency lost in silicon
     - Two g5v0d10v5 PMOS switch the well to the higher of t3 and out.
     - pump_block prints well_forward_max_v, 0.71 to 1.01 V, and
       substrate_share_pct, at most 2.1e-4 % of the delivered charge
       (section 6, extracted).
   * - 7
     - Test mode leaves out near 6 V, so a weak module read after a strong
       one shows the strong one, and devices are overstressed.
     - The production test passes a weak module
     - A bleed of about 10 uA (bleed pin) discharges out in mode 6. The
       speed-up capacitor is two MIM units in series, their common plate
       held at the string midpoint by an off PMOS, so each sees about out/2.
     - divider_block (string and bleed). The logic bench reads module 2,
       given a V_NL of 5.2 V, after module 0 at 6.0 V with mode 6 between
       them and reads 5.180 V (logic, failures 0). The testmode bench
       discharges out to 2.33 V in mode 6 before it selects module 0
       (testmode, tt_1v55_27c).
   * - 8
     - Monitor loading. The out/9 tap of a 12 MOhm string reads 1.17% low
       into 100 MOhm.
     - Blocks testmode_monitor
     - The monitor has its own out/12 tap, and the tester input is 1 GOhm
       and 10 pF.
     - testmode at tt_1v55_27c models and the 1.45 V test supply loads
       mon with 1 GOhm and 10 pF and reads 12 times mon within 0.007% of
       out (testmode_monitor). Every bench of
       the core loads mon the same way.
   * - 9
     - CI time. About 57 transistor runs, and an idle burst cycle of up to
       190 us.
     - Threatens the CI time
     - Every core run starts regulated and stops on its third burst start,
       clkgen's counter stops in the pauses, the idle run holds one burst
       and part of the pause, the extracted module's fingers merged into
       one device each, saved nodes only, and KLU. Device bypass is off,
       because it made the tap wrong (design note 37).
     - The CPU time of every bench at tt and the sum of the sign-off run
       are in the README: 150.3 CPU-minutes for the whole sign-off run
       with the model, testmode, logic, flow, rst_pin and stress benches
       and six planted faults, within the 180 that CI allows. The regulate deck keeps the
       default trtol despite its XSPICE counter (design note 42).

2. Second Review
----------------

The second review worked three cases through the plan by hand, without
simulation. The table gives each case, its severity, what was done and
the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 14 28 22

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - 1
     - Start-up into 1 uF at ss, 1.45 V. At low out the other half's t2
       reaches only about vdd + 2/3 (out - vdd), so the charge switches lose
       their drive and the pump gives far less than the load line fitted
       near 30 uA predicts.
     - The model could pass startup_1u while the circuit would take about
       55 ms
     - Below its fitted range the model scales each module's load line by
       a gain measured on the extracted module with out held at 0, 1, 2,
       3 and 4 V at the corner. The gain at 0 V is 0.40 to 0.49.
     - model at ss_1v45_m40c and ss_1v45_105c: startup_1u 25.8 and
       24.7 ms on that curve (model, fitted from the extracted module).
   * - 2
     - Restart after a long pause. Leakage empties the buckets while out
       stays charged, and a rectifier gate far below out conducts backwards
       and drains out.
     - A module that fails here meets every other row
     - The restart bench holds out at the corner's lower threshold of the
       4.5 V code (4.477 to 4.488 V) into 2 nF with every bucket plate and
       driver output at 0 V in its operating point, with the supply on.
       Row restart_4v4 needs out back within 3% of 4.5 V after 5 us at
       every corner. Out recovers to 4.495 to 4.509 V (extracted,
       sign-off run).
     - restart at every corner (restart_4v4), and the restart module of
       pump_block for gate oxide (section 6).
   * - 3
     - Test-mode rows pass with the loop still closed or with a dead
       module, because 12 times mon equals out in both cases.
     - The production test cannot find a weak module
     - meas/testmode.py fails a run unless mode 6 took out below 3 V
       first, module 0 stays selected alone with ck0 toggling, and out
       settles within 5% of the stack-up V_NL of the run's own supply
       (5.70 V at the 1.45 V test supply). Its tests include a closed
       loop and a dead module, which must fail.
     - testmode at tt_1v55_27c models and 1.45 V: out 5.451 V, 69 edges
       on ck0, none on the other modules (testmode_isolation), 12 times
       mon within 0.007% of out.

3. Review of the Changes After the First Landing
------------------------------------------------

The first sign-off run changed the plan in five places, and one more
review worked cases through those changes. The table gives each finding
and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 14 28 22

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - 10
     - Regulate in 12 us cannot hold two whole cycles, and a rule that the
       first and last cycles agree within a quarter fails a steady circuit
       with unequal packets.
     - bursts.py fails good runs
     - Each run starts in a pause and stops 0.6 us after the loop's third
       burst start (one more where the comparator turns on at the start),
       counted by XSPICE toggle flops in the deck. meas/bursts.py takes
       the last two whole cycles and fails them when the first trough lies
       further than one packet (the output step of one transfer instant,
       measured in the run) from the later troughs. The speed-up network
       lost its memory (design note 38), so a run reaches steady cycles
       with its first burst.
     - regulate at every corner and sample (sign-off run), all 20 samples
       accepted. Tests of bursts.py with a start (fails), unequal
       steady packets (passes), an opening burst and a run that counted
       one burst more.
   * - 11
     - The bench table did not fit its own cap of 180 CPU-minutes.
     - CI over its limit on 2 cores
     - The runs above, and the faults aimed at bias (two faults of five
       runs of a second each), at the rst_n pin bench (five runs of a few
       seconds), at LVS, at startup_1u (the model bench at the two slow
       corners) and at logic_bench (one Icarus run). The seven extra-code
       regulate runs end after one whole cycle (finding 26).
     - The README's CPU table: 150.3 CPU-minutes in the last clean-clone
       run for the whole sign-off run, within the 180 of the cap. The
       longest run is testmode, 7.2 minutes.
   * - 12
     - The testmode read is slow, about 40 us after out settles.
     - testmode_monitor hits the run's time-out
     - The testmode run starts where a discharge leaves the part and
       reads three times, 9, 13 and 17 us after module 0 is selected,
       with the monitor's single-pole settling extrapolated from them
       (section 8, finding 17). The run takes 7.2 minutes.
     - testmode at tt_1v55_27c (testmode_monitor).
   * - 13
     - The glitch count could not see a plateau at 0.7 V, because it
       detected pump_on at half the supply.
     - A half-level on clkgen's flop passes
     - meas/bursts.py prints edge_ns, the slowest 10% to 90% time of any
       pump_on edge, and glitches, every excursion past 10% (or below 90%)
       of vdd that misses the other level within 10 ns and every rise
       within 1 us of a fall. Rows pump_on_edge and pump_on_glitches hold
       them at 10 ns and 0.
     - regulate at every corner and sample: 1.95 to 4.07 ns, which is
       the time step that crosses the edge (design note 42), and no
       glitch in the sign-off run (extracted module). A bursts.py test
       with the 0.7 V plateau for 170 ns at 1.65 V counts it.
   * - 14
     - On the extracted module a warm start silently does not apply,
       because inner nodes are renamed.
     - The start transient returns in runs that look warm
     - Initial conditions name only nets of the module's own level, which
       keep their names. signoff voids a run whose .ic names no node.
       meas/warmstart.py reads seven preset nodes back at t = 0 and fails
       the run when one is more than 20 mV off.
     - Every core bench on the extracted module (regulate, idle, forced,
       restart, start_off_mv at most 0.556 mV), and the module bench.

4. Findings of the First Sign-off Run
-------------------------------------

Two faults were read from the waveforms of the first clean-clone sign-off
run. The table gives each with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 14 28 22

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - R1
     - ripple_2n at ss_1v45_m40c (99.6 mV) came from the bench's start.
       Every core deck took its operating point with the supply at 0 V, and
       the window opened on the burst that recovered from it.
     - A ripple row missed for a bench reason, and a fifth to a third of
       every regulate run was spent in the start
     - Every core run starts regulated with the supply at its value. The
       regulate run starts in a pause and measures the two cycles after
       the loop's first burst, which the speed-up network without memory
       makes steady (design notes 21, 25, 38 and 41).
     - regulate at every corner and sample, 24.5 to 42.0 mV at the five
       corners and 23.9 to 45.5 mV over the 20 samples (sign-off run).
   * - R2
     - pump_on was no clean logic edge: a plateau near 0.7 V for 170 ns and
       a step at 0.75 V on the falling edge at ff_1v65_105c, and chatter
       inside a burst.
     - Crowbar current and a possible metastable sample in clkgen
     - A Schmitt output stage and an always-on steered hysteresis current
       in the comparator (design note 28).
     - comparator_block, 1.9 to 4.3 ns and no glitch at the five corners,
       four crossings and 16 samples. regulate, rows pump_on_edge and
       pump_on_glitches (sign-off run).

5. Corner Crossings
-------------------

Each block's shortest bench was run once, outside CI, at the crossings
that the specification's ranges allow beyond the five locked corners. The
crossing corners are in benches/crossings.toml. ss_1v45_m40c_rlow_chigh
and ff_1v65_105c_rhigh_clow hold the transistors at one extreme and the
passives at the other. No block stopped working at a crossing. The table
gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 16 22 16 16 16 16

   * - Block and bench
     - Figure
     - ss_1v65_m40c
     - ff_1v45_105c
     - ss, res low, cap high
     - ff, res high, cap low
   * - comparator, comparator_block
     - hysteresis, rising delay
     - 1.587 mV, 232.8 ns
     - 2.202 mV, 193.1 ns
     - 1.576 mV, 175.3 ns
     - 2.204 mV, 233.8 ns
   * - comparator, comparator_block
     - edge, glitches, kick-back
     - 4.02 ns, 0, 1.406 mV
     - 4.10 ns, 0, 1.883 mV
     - 4.10 ns, 0, 1.515 mV
     - 4.04 ns, 0, 1.712 mV
   * - clkgen, clkgen_block
     - shortest phase, latency
     - 249.90 ns, 61.2 ns
     - 249.90 ns, 61.1 ns
     - not run, no passives
     - not run, no passives
   * - divider, divider_block
     - tap ratio error, string current
     - 0.0049%, 0.280 uA
     - -0.016%, 0.378 uA
     - 0.0066%, 0.378 uA
     - -0.025%, 0.280 uA
   * - bias, bias
     - settling after a 1 us ramp
     - 1.48 us
     - 1.30 us
     - 1.52 us
     - 1.30 us
   * - pump module, module (extracted)
     - load at 4.4 V
     - 34.5 uA
     - 25.5 uA
     - 26.9 uA
     - 33.4 uA

divider_block was run again at the four crossings after the speed-up
capacitor's common plate left the string (design note 38) and gave the
same figures (schematic). The bias bench was also run with a 1 ms supply ramp. Its current stays
within 10% of the final value from 880 us at ss_1v45_m40c and from 697 us
at ff_1v65_105c, before the ramp ends, so it follows a slow supply
without a start-up fault. clkgen's shortest phase of 249.85 to 249.94 ns
at every corner and crossing is the rise and fall skew of its clock
drivers, and it stays on the pending list. The comparator's figures at the
five locked corners are in section 7.

6. Device Ratings and Substrate Injection
-----------------------------------------

Gate oxide is judged against the kit's ratings: 5.5 V between gate and
source for the g5v0d10v5 devices and 1.95 V for the 1.8 V devices
(SkyWater SKY130 PDK documentation, Device Details, "5.0V/10.5V NMOS FET",
"5.0V/10.5V PMOS FET" and "1.8V NMOS FET", operating voltages). pump_block
takes the largest gate-to-source, gate-to-drain and gate-to-bulk voltage
of every device of four modules over 10 us: out held at 4.4 V (forced on),
no load from 0 V into 20 pF (out reaches 6.18 to 6.41 V, near four vdd as
in test mode), restart with out at 4.4 V and every bucket and driver
output at 0 V, and pulse skipping into 2 nF and 20 uA from a preset
pause. The rectifier well's forward bias drives a replica of the kit's
vertical PNP (sky130_fd_pr__pnp_05v5_W0p68L0p68) with the emitter area of
the p+ regions on t3 and on out, and its collector charge is compared with
the charge delivered at 4.4 V over eight module periods. The table gives
the figures of the extracted module.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - g5v0d10v5 oxide (rating 5.5 V)
     - 1.8 V oxide (rating 1.95 V)
     - Well forward bias
     - Substrate share
   * - tt_1v55_27c
     - 4.95 V
     - 1.78 V
     - 0.74 V
     - 2.4e-5 %
   * - ss_1v45_m40c
     - 4.93 V
     - 1.73 V
     - 0.77 V
     - 3.8e-5 %
   * - ss_1v45_105c
     - 5.15 V
     - 1.67 V
     - 0.71 V
     - 2.1e-4 %
   * - ff_1v65_m40c
     - 4.90 V
     - 1.89 V
     - 1.01 V
     - 1.4e-5 %
   * - ff_1v65_105c
     - 4.98 V
     - 1.86 V
     - 0.72 V
     - 9.2e-5 %

Every device stays within its rating in every state. The largest g5v0d10v5
stress is the charge-switch gate against t3 in the forced module, and the
largest 1.8 V stress is the bottom switch's gate against b1 when the
restart module's first stack-up pulls b1 below ground. The well is still
forward-biased for a few nanoseconds at each stack-up edge, but the charge
that the vertical PNP would carry to the substrate is below 2.1e-4 % of
the charge delivered, so the loss in silicon is negligible. An earlier
burst module that started from an unset operating point showed 5.95 V at
ff_1v65_105c on its first stack-up. That was the bench's start, and the
module now starts from a preset pause.

7. Comparator Attempts
----------------------

The comparator was reworked three times. Two budget figures stay open, and
the table gives the attempts that were recorded for them. Every attempt ran
at the five corners and four crossings, and the last two with 16 mismatch
samples at tt_1v55_27c (comparator_block, schematic).

.. list-table::
   :header-rows: 1
   :widths: 6 34 20 20 20

   * - No.
     - Design
     - Hysteresis (1.5 to 2 mV)
     - Kick-back against hysteresis
     - Rising delay (250 ns at ff)
   * - 1
     - First cut: a preamplifier with hysteresis from two steered lvt NMOS
       stacks of about 1/40 of the mirror
     - 1.93 to 2.84 mV
     - 2.0 to 2.7 mV, over the hysteresis at ff, hot (chatter)
     - 263 to 386 ns
   * - 2
     - Schmitt output stage, an lvt clamp from drain_n to the gain node and
       a steered hysteresis source of 17 tail units
     - 1.480 to 2.702 mV
     - 1.529 against 1.500 mV at ff_1v65_m40c
     - 269.2 ns at ff_1v65_105c_rhigh_clow
   * - 3
     - Attempt 2 with the pair in eight fingers and a W/L = 1 mirror
       (kept)
     - 1.514 to 2.214 mV
     - 1.600 against 1.514 mV at ff_1v65_m40c
     - 175.3 to 233.8 ns
   * - 3b
     - Attempt 3 with a 100 um2 mirror (reverted)
     - 1.489 to 2.358 mV
     - 1.563 against 1.539 mV at ff_1v65_m40c
     - up to 244.9 ns

Two hysteresis sources were screened as well: a steered source of 10 tail
units (2.54 to 4.20 mV) and a steered lvt stack at 1/80 (1.71 to 6.06 mV).
The hysteresis is a share of the bias current over the pair's
weak-inversion transconductance, so it grows with absolute temperature by
about 1.4 from -40 to 105 C, where the window allows 1.33. A current that
falls with temperature would be needed, and no kit device at pbias gives
one that holds across process. The kept design has an offset sigma of
1.08 mV (3-sigma 3.25 mV, 16 samples) and 1.41 to 2.68 uA of supply.

8. Review of the Landed Design
------------------------------

After the pump module was drawn and the model, the test-mode logic and the
datasheet landed, the circuits, benches and logic were reviewed once more,
with the waveforms and figures of the sign-off run beside them. The table
gives each finding on the power-on state, the production test, device
stress, the specification's equations and the forced runs, with the fix
taken and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 14 28 22

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - 15
     - Supply lost during a module read. out holds the module's V_NL while
       vdd falls to 0, so the rectifier, charge-switch and bleed oxides
       see out itself, above the 5.5 V rating of g5v0d10v5.
     - Oxide overstress in silicon during test
     - Module reads are made at the 1.45 V test supply, and the load board
       closes a 20 kOhm path from out in mode 6 and whenever it removes
       the supply. The datasheet gives the absolute maximum ratings (out -
       vdd at most 5.5 V, out with vdd at 0 V at most 5.5 V except for at
       most 4 us of that discharge) and the test conditions.
     - stress at every corner (extracted module, schematic divider): vdd
       falls from 1.45 V to 0 during a read of module 0 with out at
       5.698 V. Oxide over 5.5 V for 2.13 to 3.04 us (row stress_oxide_time,
       at most 4 us), g5v0d10v5 gates at most 5.76 V
       (stress_g5_peak) and 1.8 V gates at most 1.61 V
       (stress_lv_gate).
   * - 16
     - No power-on state. rst_n passes a plain buffer with no pull, so
       ctrl's seven output flops power up in any of 128 states, one of
       which pumps out to V_NL with the loop open.
     - The IP can power up unregulated in the field
     - ip/rst_pulldown.spice holds rst_n low through 55 MOhm of
       res_xhigh_po in boost_top, at most 44 nA with the pin driven high
       at 1.65 V and 105 C with the kit's tc put back. The datasheet's pin
       table and application note say that rst_n is low or open until vdd
       is in range, and never tied high.
     - startup at every corner on boost_top with rst_n open (extracted
       module, routed ctrl in Icarus): rst_n and its buffer's output stay
       at 35.8 to 43.8% of the buffer's threshold and ctrl's outputs never
       leave mode 0 (rows startup_rst_level and startup_mode). rst_pin at
       every corner: pull-down current 22.7 to 42.0 nA with the pin driven
       high (rst_pulldown_current, at most 50 nA).
   * - 17
     - The testmode read starts at its own answer (mon preset at the read's
       level), and the model's mon follows out at once.
     - testmode_monitor passes a read that misses 1% on the real sequence
     - The run starts where a discharge leaves the part (out at 0 V, 12 mon
       at 3 V), at the 1.45 V test supply, sends mode 6 and mode 1 through
       ctrl, and reads three times at 9, 13 and 17 us after mode 1 with
       the monitor's single-pole settling extrapolated from the reads.
       The model's mon settles towards v/12 through the tap's 1.07 MOhm
       into the tester's 10 pF, and the logic bench reads every module
       the same way.
     - testmode at tt_1v55_27c models and 1.45 V (extracted module, routed
       ctrl in Icarus): 12 mon within 0.007% of out, where a single read
       at 17 us would be 11.7% low, and no edge on the other modules.
       logic: the weak module after the strong one reads 5.175 V against
       its 5.2 V, failures 0.
   * - 18
     - Stress is checked by hand only, and the restart starts at 4.4 V
       where a real restart begins at the lower threshold of the 4.5 V
       code.
     - A rating or junction fault can land unseen
     - meas/stress.py takes the largest gate voltage of each device class
       and the largest lift of a p+ region over its pumped well from the
       nets of modules 0 and 1 that regulate, restart and forced save
       (benches/stress_saves.inc). Rows of the project's own hold them at
       5.5 V, 1.95 V and 0.3 V. restart starts at the corner's lower
       threshold, 4.477 to 4.488 V. The forward bias comes from the
       stack rails sagging in the non-overlap gap, not from the order of
       the bottom switches, and three attempts did not bring it below
       0.3 V (design note 52).
     - regulate and restart at every corner, forced at the slow corners
       (extracted module): g5v0d10v5 gates at most 4.70 V, 1.8 V gates at
       most 1.83 V (restart at ff_1v65_m40c). Forward bias 0.82 to
       1.03 V against 0.3 V, on the pending list with its attempts.
   * - 19
     - bias_startup cannot fail for a reference that never starts, because
       the settling time has no floor on the final current.
     - The start-up row cannot catch the fault it exists for
     - A current outside the designed band of 100 to 400 nA counts as not
       settled, so a dead reference reads the run's full 20 us, and the
       deck prints ifinal_na, held by row bias_current. A planted fault
       (tests/faults/bias_no_startup.patch) leaves the start-up injector
       out.
     - bias at every corner: settle_us 1.22 to 1.64 us and ifinal_na 158
       to 287 nA (bias_startup, bias_current). With the start-up injector
       removed the reference stays at picoamperes and settle_us reads
       20 us at every corner, and the older pull-down fault still fails
       every corner (sign-off run, faults).
   * - 20
     - The efficiency equation is not the specification's. The model
       bench compared the module with its own charge accounting (about
       65%), not with eq. (7) of "A 1.5-to-5 V Converter for a
       Battery-Powered Activity-Dependent Intracortical Microstimulation
       SoC" (section III).
     - efficiency_equation reports a gap that eq. (7) does not have
     - The model bench evaluates eq. (7) with the corner's fitted V_NL at
       the output that the fit holds give at the module's 7.5 uA, and
       prints the gap as eta_eq_gap_pts. The charge accounting stays as
       eta_charge_pct and eta_charge_gap_pts.
     - model at every corner (extracted module): eta_eq_gap_pts 1.00 to
       4.42 points (efficiency_equation, at most 5), against 20.1 to 27.3
       points before. The charge accounting gives 22 to 27 points.
   * - 21
     - V_NL lies 3.7 to 5.1% below eq. (1) at every corner, and the
       shortfall is the module's own, not the fit's.
     - vnl_equation misses at ss_1v45_105c and sits near its limit
       elsewhere
     - A hand-run bench, module_charge, holds one extracted module at
       eq. (1)'s V_NL and prints the charge of every switch terminal on a
       pumped net in each interval of the period. The largest loss was
       out flowing back through the rectifier into the stack that had
       just left stack-up, 2.27 uA at out at tt_1v55_27c and 2.11 uA at
       ss_1v45_105c. phasegen now ends each charge phase and stacks that
       half before the other half leaves stack-up, in the schematic and
       the drawn module, which leaves 0.40 and 0.37 uA (design note 66).
     - model at every corner (extracted module, holds at trtol = 1):
       vnl_eq_err_pct 3.71 to 4.75% (vnl_equation, at most 5%).
       module_charge by hand at tt_1v55_27c and ss_1v45_105c (design
       note 66).
   * - 22
     - The forced runs measure a start. One module pair pumps weaker than
       the other after the warm start, and one model bench run at
       ff_1v65_m40c fell by 230 mV.
     - The load and agreement rows may not be steady-state figures
     - The weak pair and the upset were numerical. A 5 ns step over a
       module's stack release at the default trtol moved up to 0.4 pC a
       transfer, and at ff_1v65_m40c such a step flipped clkgen's counter
       (design notes 70 and 72). The warm start presets the stacked half
       at its periodic split (note 71). forced and the model bench's core
       run take each module's current from a sense source and open their
       windows once the pairs agree within 5%, and the model bench's
       holds and core run take trtol = 1 (notes 73 and 74).
     - forced at the slow corners (extracted module): window from 1 us,
       pair spread 0.14 and 0.53%, load_4v4 76.8 to 81.4 uA. model at
       every corner: window from 0.5 us, pair spread 0.03 to 0.25%,
       model_agreement 0.41 to 2.93 mV.
   * - 25
     - The test-supply rule rested on the open V_NL shortfall. A module
       repaired to eq. (1) reaches 5.70 V at 1.45 V, and a supply collapse
       then puts that on the oxides of finding 15.
     - Oxide over its rating once the module is repaired
     - The stress bench starts at eq. (1)'s V_NL, 5.698 V, not at the
       module's own, and the datasheet states the rating with the
       discharge time that the bench shows.
     - stress at every corner, as for finding 15.
   * - 27
     - The startup bench could not fail for the pull-down, because at
       t = 0 the buffer outputs 0 and the logic resets whatever the pin
       does.
     - The power-on default would pass unchecked
     - startup judges the pin and its buffer's output against the
       buffer's threshold at the same instant's supply. The short rst_pin
       bench judges the pin through the ramp, with 5 nA of leakage from
       vdd, and after a driver lets go of it. A planted fault
       (tests/faults/rst_pulldown_open.patch) opens the string.
     - rst_pin at every corner (schematic pull-down, kit buffers): the open
       pin stays at 35.8 to 51.3% of the buffer's threshold through the
       ramp, 30.3 to 60.7% with 5 nA of leakage and 39.8 to 67.4% after
       the driver lets go. With the string opened (planted fault) the
       release level reads 212 to 234% and fails at every corner (sign-off
       run, faults). On a copy of startup with rst_n tied high the pin read
       222% while ctrl's outputs still showed mode 0 (design note 61).
   * - 28
     - The datasheet claimed the three-read estimate from any monitor
       start; from 12 mon at 0 V it reads high.
     - First read after power-up misses 1%
     - Datasheet states the 2.4 V start.
     - testmode, from 2.36 V; none from 0 V.
