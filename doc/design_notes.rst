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
it at about out/2, so each unit sees at most half of the output.
