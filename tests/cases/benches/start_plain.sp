* ------------------------------------------------------------------------
* start_plain.sp
* Stand-in cell: starts at 3 us
* ------------------------------------------------------------------------

.subckt case_mirror in out vdd vss
rin       in     vss  50k
vshape    shape  vss  pwl(0 0 2.99u 0 3u 1)
bout      out    vss  i = v(in) / 50k * v(shape)
.ends
