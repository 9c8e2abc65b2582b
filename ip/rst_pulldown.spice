*----------------------------------------------------------------------
* rst_pulldown.spice  weak pull-down that holds an open rst_n low
*----------------------------------------------------------------------
* 55 MOhm of res_xhigh_po, 7540 um at w = 0.35 um. A driven-high rst_n
* draws at most 44 nA (low sheet, 1.65 V, 105 C, with the kit's tc that
* ngspice drops put back), and at ss, 1.45 V, -40 C the string still
* holds an open pin at 0.37 V against 5 nA of leakage. An NMOS stack
* with its gates on vdd needs about 400 um of gate for this current, and
* its channel charge lifted an open pin to 0.64 V after the supply ramp.
.subckt rst_pulldown rst_n vss
xrpd1 rst_n npd1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1885
xrpd2 npd1  npd2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1885
xrpd3 npd2  npd3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1885
xrpd4 npd3  vss  vss sky130_fd_pr__res_xhigh_po w=0.35 l=1885
.ends rst_pulldown
