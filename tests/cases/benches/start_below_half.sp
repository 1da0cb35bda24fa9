* ------------------------------------------------------------------------
* start_below_half.sp
* Stand-in cell: starts at 3 us to 0.49 I_REF
* ------------------------------------------------------------------------

.subckt case_mirror in out vdd vss
rin       in     vss  50k
vshape    shape  vss  pwl(0 0 2.99u 0 3u 0.49)
bout      out    vss  i = v(in) / 50k * v(shape)
.ends
