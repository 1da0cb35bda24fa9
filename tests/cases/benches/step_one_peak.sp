* ------------------------------------------------------------------------
* step_one_peak.sp
* Stand-in cell: ratio 1.004, one 1 uA peak after the step
* ------------------------------------------------------------------------

* I_OUT is 1.004 I_IN plus the peak. It is last outside 1 % of I_REF
* at 1.294 us.
.subckt case_mirror in out vdd vss
rin       in    vss  50k
gcopy     out   vss  in  vss  20.08u
ibump     out   vss  pwl(0 0 1.1u 0 1.2u 1u 1.3u 0)
.ends
