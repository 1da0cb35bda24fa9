* ------------------------------------------------------------------------
* early_larger_second.sp
* Stand-in cell: peaks of 10 % at 1.5 us, then 15 % at 5 us
* ------------------------------------------------------------------------

.subckt case_mirror in out vdd vss
rin       in     vss  50k
vshape    shape  vss  pwl(0 1 1.49u 1 1.5u 1.1 1.6u 1 4.99u 1 5u 1.15 5.1u 1)
bout      out    vss  i = v(in) / 50k * v(shape)
.ends
