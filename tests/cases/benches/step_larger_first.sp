* ------------------------------------------------------------------------
* step_larger_first.sp
* Stand-in cell: peaks of 1 uA, then 0.6 uA
* ------------------------------------------------------------------------

* The second peak is last outside 1 % of I_REF at 2.2833 us.
.subckt case_mirror in out vdd vss
rin       in    vss  50k
gcopy     out   vss  in  vss  20u
ibump     out   vss  pwl(0 0 1.1u 0 1.2u 1u 1.3u 0 2.1u 0 2.2u 0.6u 2.3u 0)
.ends
