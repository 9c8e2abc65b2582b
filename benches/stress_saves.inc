*----------------------------------------------------------------------
* stress_saves.inc  nets for the gate-voltage and well checks
*----------------------------------------------------------------------
* Modules 0 and 1, every net that a device's gate voltage or well
* junction needs, named as in the extracted module; meas/stress.py says
* why these two modules and these nets cover every device.
.save v(vdd) v(out) v(xcore.ck0) v(xcore.ck1)
* module 0
.save v(xcore.xpm0.t1_a) v(xcore.xpm0.t2_a) v(xcore.xpm0.t3_a) v(xcore.xpm0.b1_a) v(xcore.xpm0.b2_a) v(xcore.xpm0.b3_a)
.save v(xcore.xpm0.t1_b) v(xcore.xpm0.t2_b) v(xcore.xpm0.t3_b) v(xcore.xpm0.b1_b) v(xcore.xpm0.b2_b) v(xcore.xpm0.b3_b)
.save v(xcore.xpm0.charge_a) v(xcore.xpm0.charge_b) v(xcore.xpm0.nstack_a) v(xcore.xpm0.nstack_b) v(xcore.xpm0.charge_gate_a) v(xcore.xpm0.charge_gate_b)
.save v(xcore.xpm0.stack1_gate_a) v(xcore.xpm0.stack1_gate_b) v(xcore.xpm0.stack2_gate_a) v(xcore.xpm0.stack2_gate_b) v(xcore.xpm0.well_a) v(xcore.xpm0.well_b)
.save v(xcore.xpm0.xdrv1_a_inb) v(xcore.xpm0.xdrv1_a_x) v(xcore.xpm0.xdrv1_a_y) v(xcore.xpm0.xdrv1_b_inb) v(xcore.xpm0.xdrv1_b_x) v(xcore.xpm0.xdrv1_b_y)
.save v(xcore.xpm0.xdrv2_a_inb) v(xcore.xpm0.xdrv2_a_x) v(xcore.xpm0.xdrv2_a_y) v(xcore.xpm0.xdrv2_b_inb) v(xcore.xpm0.xdrv2_b_x) v(xcore.xpm0.xdrv2_b_y)
.save v(xcore.xpm0.xdrvc_a_inb) v(xcore.xpm0.xdrvc_a_x) v(xcore.xpm0.xdrvc_a_y) v(xcore.xpm0.xdrvc_b_inb) v(xcore.xpm0.xdrvc_b_x) v(xcore.xpm0.xdrvc_b_y)
.save v(xcore.xpm0.xphase_d13) v(xcore.xpm0.xphase_d23) v(xcore.xpm0.xphase_e12) v(xcore.xpm0.xphase_e22) v(xcore.xpm0.xphase_n1) v(xcore.xpm0.xphase_n1s)
.save v(xcore.xpm0.xphase_n2) v(xcore.xpm0.xphase_n2s)
* module 1
.save v(xcore.xpm1.t1_a) v(xcore.xpm1.t2_a) v(xcore.xpm1.t3_a) v(xcore.xpm1.b1_a) v(xcore.xpm1.b2_a) v(xcore.xpm1.b3_a)
.save v(xcore.xpm1.t1_b) v(xcore.xpm1.t2_b) v(xcore.xpm1.t3_b) v(xcore.xpm1.b1_b) v(xcore.xpm1.b2_b) v(xcore.xpm1.b3_b)
.save v(xcore.xpm1.charge_a) v(xcore.xpm1.charge_b) v(xcore.xpm1.nstack_a) v(xcore.xpm1.nstack_b) v(xcore.xpm1.charge_gate_a) v(xcore.xpm1.charge_gate_b)
.save v(xcore.xpm1.stack1_gate_a) v(xcore.xpm1.stack1_gate_b) v(xcore.xpm1.stack2_gate_a) v(xcore.xpm1.stack2_gate_b) v(xcore.xpm1.well_a) v(xcore.xpm1.well_b)
.save v(xcore.xpm1.xdrv1_a_inb) v(xcore.xpm1.xdrv1_a_x) v(xcore.xpm1.xdrv1_a_y) v(xcore.xpm1.xdrv1_b_inb) v(xcore.xpm1.xdrv1_b_x) v(xcore.xpm1.xdrv1_b_y)
.save v(xcore.xpm1.xdrv2_a_inb) v(xcore.xpm1.xdrv2_a_x) v(xcore.xpm1.xdrv2_a_y) v(xcore.xpm1.xdrv2_b_inb) v(xcore.xpm1.xdrv2_b_x) v(xcore.xpm1.xdrv2_b_y)
.save v(xcore.xpm1.xdrvc_a_inb) v(xcore.xpm1.xdrvc_a_x) v(xcore.xpm1.xdrvc_a_y) v(xcore.xpm1.xdrvc_b_inb) v(xcore.xpm1.xdrvc_b_x) v(xcore.xpm1.xdrvc_b_y)
.save v(xcore.xpm1.xphase_d13) v(xcore.xpm1.xphase_d23) v(xcore.xpm1.xphase_e12) v(xcore.xpm1.xphase_e22) v(xcore.xpm1.xphase_n1) v(xcore.xpm1.xphase_n1s)
.save v(xcore.xpm1.xphase_n2) v(xcore.xpm1.xphase_n2s)
