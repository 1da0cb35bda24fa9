* ------------------------------------------------------------------------
* rampon_peak.sp
* Stand-in cell: peak of 30 % at 2 us, after every early step
* ------------------------------------------------------------------------

.subckt case_mirror in out vdd vss
rin       in     vss  50k
vshape    shape  vss  pwl(0 1 1.99u 1 2u 1.3 2.1u 1.3 2.11u 1)
bout      out    vss  i = v(in) / 50k * v(shape)
.ends
