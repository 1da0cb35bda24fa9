* ------------------------------------------------------------------------
* step_down_bump.sp
* Stand-in cell: exact copy, one 1 uA peak after the down step
* ------------------------------------------------------------------------

* I_OUT is I_IN plus the peak. After the step to 5 uA it is last outside
* 1 % of 5 uA at 6.295 us.
.subckt case_mirror in out vdd vss
rin       in    vss  50k
gcopy     out   vss  in  vss  20u
ibump     out   vss  pwl(0 0 6.1u 0 6.2u 1u 6.3u 0)
.ends
