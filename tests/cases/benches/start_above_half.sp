* ------------------------------------------------------------------------
* start_above_half.sp
* Stand-in cell: starts at 3 us to 0.51 I_REF
* ------------------------------------------------------------------------

.subckt case_mirror in out vdd vss
rin       in     vss  50k
vshape    shape  vss  pwl(0 0 2.99u 0 3u 0.51)
bout      out    vss  i = v(in) / 50k * v(shape)
.ends
