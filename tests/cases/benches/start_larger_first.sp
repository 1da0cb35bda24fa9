* ------------------------------------------------------------------------
* start_larger_first.sp
* Stand-in cell: starts at 3 us, peaks 30 %, then 8 %
* ------------------------------------------------------------------------

* The second peak is last outside 1 % of the final current at 7.0875 us.
.subckt case_mirror in out vdd vss
rin       in     vss  50k
vshape    shape  vss  pwl(0 0 2.99u 0 3u 1 4.9u 1 5u 1.3 5.1u 1 6.9u 1 7u 1.08 7.1u 1)
bout      out    vss  i = v(in) / 50k * v(shape)
.ends
