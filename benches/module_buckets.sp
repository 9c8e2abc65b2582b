* module_buckets.sp  MIM capacitance of the module's buckets at a corner
*----------------------------------------------------------------------
* bucket.inc, written by meas/module_charge.py, puts each bucket's units
* on its own 0 V source below a 1 V/us ramp.
vramp ramp 0 pwl(0 0 2u 2)
.include bucket.inc

.tran 10n 2u

.control
run
meas tran i_1a avg i(vbucket_1a) from=0.5u to=2u
meas tran i_1b avg i(vbucket_1b) from=0.5u to=2u
meas tran i_2a avg i(vbucket_2a) from=0.5u to=2u
meas tran i_2b avg i(vbucket_2b) from=0.5u to=2u
meas tran i_3a avg i(vbucket_3a) from=0.5u to=2u
meas tran i_3b avg i(vbucket_3b) from=0.5u to=2u
.endc
.end
