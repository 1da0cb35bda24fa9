* ------------------------------------------------------------------------
* start_dip_outside.sp
* Stand-in cell: starts at 3 us, 1.5 % dip
* ------------------------------------------------------------------------

* The dip is outside 1 % of the final current until 8.0033 us.
.subckt case_mirror in out vdd vss
rin       in     vss  50k
vshape    shape  vss  pwl(0 0 2.99u 0 3u 1 4.99u 1 5u 0.985 8u 0.985 8.01u 1)
bout      out    vss  i = v(in) / 50k * v(shape)
.ends
