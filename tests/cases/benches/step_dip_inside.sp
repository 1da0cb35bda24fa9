* ------------------------------------------------------------------------
* step_dip_inside.sp
* Stand-in cell: 1 uA peak, then a 0.95 % dip
* ------------------------------------------------------------------------

* The dip stays inside 1 % of I_REF, so the peak is last outside at
* 1.29 us.
.subckt case_mirror in out vdd vss
rin       in    vss  50k
gcopy     out   vss  in  vss  20u
ibump     out   vss  pwl(0 0 1.1u 0 1.2u 1u 1.3u 0 2u 0 2.001u -0.095u 4u -0.095u 4.001u 0)
.ends
