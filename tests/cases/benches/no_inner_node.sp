* ------------------------------------------------------------------------
* no_inner_node.sp
* Stand-in cell without the probed node x
* ------------------------------------------------------------------------

.subckt case_mirror in out vdd vss
rin       in    vss  50k
gcopy     out   vss  in  vss  20u
.ends
