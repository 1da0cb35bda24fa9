* ------------------------------------------------------------------------
* step_larger_second.sp
* Stand-in cell: peaks of 0.4 uA, then 0.8 uA
* ------------------------------------------------------------------------

* The second peak is last outside 1 % of I_REF at 2.2875 us.
.subckt case_mirror in out vdd vss
rin       in    vss  50k
gcopy     out   vss  in  vss  20u
ibump     out   vss  pwl(0 0 1.1u 0 1.2u 0.4u 1.3u 0 2.1u 0 2.2u 0.8u 2.3u 0)
.ends
