* ------------------------------------------------------------------------
* powerup_load.sp
* Stand-in cell: 12 % more while OUT lies between 0.3 V and 0.9 V
* ------------------------------------------------------------------------

* OUT follows the load supply, so I_OUT is 12 % high while that supply
* rises through 0.3 V to 0.9 V: in every run, in the VDD step run only
* before its window opens. The rise and fall over 0.1 V keep the current
* continuous, because a jump at the edge sets OUT chattering.
.subckt case_mirror in out vdd vss
rin       in    vss  50k
bout      out   vss  i = v(in) / 50k * (1 + 0.12 * min(1, max(0, (v(out) - 0.2) / 0.1)) * min(1, max(0, (1.0 - v(out)) / 0.1)))
.ends
