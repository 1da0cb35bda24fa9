* ------------------------------------------------------------------------
* start_dip_inside.sp
* Stand-in cell: starts at 3 us, 0.5 % dip
* ------------------------------------------------------------------------

* The dip stays inside 1 % of the final current.
.subckt case_mirror in out vdd vss
rin       in     vss  50k
vshape    shape  vss  pwl(0 0 2.99u 0 3u 1 4.99u 1 5u 0.995 8u 0.995 8.01u 1)
bout      out    vss  i = v(in) / 50k * v(shape)
.ends
