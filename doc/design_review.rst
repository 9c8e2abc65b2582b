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

@TABLE1@

2. Second Review
----------------

The second review worked three cases through the plan by hand, without
simulation.

@TABLE2@
