* ------------------------------------------------------------------------
* step_dip_outside.sp
* Stand-in cell: 1 uA peak, then a 1.05 % dip
* ------------------------------------------------------------------------

* The dip is outside 1 % of I_REF until 4 us.
.subckt case_mirror in out vdd vss
rin       in    vss  50k
gcopy     out   vss  in  vss  20u
ibump     out   vss  pwl(0 0 1.1u 0 1.2u 1u 1.3u 0 2u 0 2.001u -0.105u 4u -0.105u 4.001u 0)
.ends
