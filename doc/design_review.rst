Design Review
=============

The plan of the boost supply was reviewed twice before circuit work: once
for ordinary operation, limits and mode changes, and budgets, and once more
for start-up, restart and the production test. The tables below keep each
failing case, its severity, the fix taken, and the run that covers it.
Figures are from the schematic, and each names the bench and corner of its
run. A run marked "not built" does not exist yet.

1. First Review
---------------

The first review found nine faults in the plan. Each fix is in the
circuits or benches named below.

The table gives each finding with its severity, the fix in the design,
and the run that covers it.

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
     - comparator_block prints tail_vsd_mv, 410 mV at ss_1v45_m40c. regulate
       runs at every corner (ripple_2n), which is still open at ss, cold.
   * - 2
     - Charge-switch drive. An NMOS from vdd to t1..t3 driven one vdd above
       its source has about 1.3 V of threshold against 1.45 V of drive at
       ss, cold.
     - Blocks load_4v4 and req_equation at ss, cold
     - One lsdrv per half drives the three charge switches from the other
       half's t2, so the gate swings two vdd above the source.
     - pump_block prints charge_vgs_4v4_v, 1.71 V at ss_1v45_m40c, and
       load_4v4_ua of one module. forced gives 80.0 and 80.9 uA at the two
       slow corners (load_4v4). The model bench (req_ratio) is not built.
   * - 3
     - Non-overlap at the gates. The 3 ns gap of phasegen alone is eaten by
       the drivers of the upper switches.
     - Can block load_4v4 and efficiency_20u
     - phasegen takes its NOR feedback from the final phase outputs, and the
       upper switches are timed at their gates.
     - pump_block prints gap_upper_ns, gap_bottom_ns and gap_rectifier_ns,
       at least 5.5 ns at the four corners run.
   * - 4
     - Ripple budget at ff. Coincident packets, hysteresis, overdrive and
       undershoot add up to 73 to 109 mV.
     - Blocks ripple_2n at ff
     - Comparator delay and hysteresis specified at the tap, one sampling
       stage in clkgen (about 62 ns), and a speed-up capacitor from out to
       the tap.
     - regulate at every corner (ripple_2n). comparator_block prints both
       ramp delays.
   * - 5
     - Divider current at ff, 105 C. ngspice drops the temperature
       coefficient of res_xhigh_po and prints 0.44 uA where silicon draws
       0.53 uA.
     - Misses a limit in silicon while the run passes
     - The string is 14 MOhm. regulate prints divider_ua with the kit's tc1
       and tc2 put back from the corner's temperature and sheet resistance.
     - regulate gives 0.453 uA at ff_1v65_105c (divider_current).
   * - 6
     - Rectifier well. A well tied to out is forward-biased by up to 1.9 V
       at each stack-up, and in silicon that current goes to the substrate.
     - Load and efficiency lost in silicon
     - Two g5v0d10v5 PMOS switch the well to the higher of t3 and out.
     - pump_block prints well_forward_max_v, 0.64 to 0.84 V. It is open,
       see the pending list.
   * - 7
     - Test mode leaves out near 6 V, so a weak module read after a strong
       one shows the strong one, and devices are overstressed.
     - The production test passes a weak module
     - A bleed of about 10 uA (bleed pin) discharges out in mode 6. The
       speed-up capacitor is two MIM units in series on the string
       midpoint.
     - divider_block (string and bleed). The ctrl bench and the testmode
       bench are not built.
   * - 8
     - Monitor loading. The out/9 tap of a 12 MOhm string reads 1.17% low
       into 100 MOhm.
     - Blocks testmode_monitor
     - The monitor has its own out/12 tap, and the tester input is 1 GOhm
       and 10 pF.
     - The testmode bench is not built. Every bench of the core loads mon
       with 1 GOhm and 10 pF.
   * - 9
     - CI time. About 57 transistor runs, and an idle burst cycle of up to
       190 us.
     - Threatens the CI time
     - TSTEP of 5 ns, saved nodes only, the idle run over one burst cycle,
       the regulate window from the first burst start after 8 us, and KLU
       with looser absolute tolerances.
     - The CPU time of every bench at tt is in the README's results table.


2. Second Review
----------------

The second review worked three cases through the plan by hand, without
simulation.

The table gives each case, whether it held for the design, and what was
done.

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
     - Not built yet. The model's entry on the pending list carries the
       rule: below its fitted range the model follows the pump current
       measured on transistors at the slow corners with out held at 0, 1,
       2, 3 and 4 V.
     - Model bench, not built.
   * - 2
     - Restart after a long pause. Leakage empties the buckets while out
       stays charged, and a rectifier gate far below out conducts backwards
       and drains out.
     - A module that fails here meets every other row
     - The restart bench presets out to 4.4 V into 2 nF with every bucket
       and driver node at 0 V, and its row restart_4v4 needs out back
       within 3% of 4.5 V after 15 us at every corner. The rectifier does
       conduct backwards at first (out dips to 4.22 to 4.28 V), and the
       pump recovers to 4.475 to 4.515 V at the five corners.
     - restart at every corner (restart_4v4).
   * - 3
     - Test-mode rows pass with the loop still closed or with a dead
       module, because 12 times mon equals out in both cases.
     - The production test cannot find a weak module
     - Not built yet. The testmode bench's entry on the pending list
       carries the rule: its measurement fails unless module 0's clock
       toggles and out settles within 5% of the V_NL fitted at typical.
     - testmode bench, not built.

