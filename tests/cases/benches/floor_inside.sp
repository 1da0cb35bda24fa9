* ------------------------------------------------------------------------
* floor_inside.sp
* Stand-in cell: 0.99 % low below 0.3 V
* ------------------------------------------------------------------------

* I_OUT is 0.99 % under I_IN below 0.3 V and returns to I_IN by 0.31 V,
* so it never leaves the 1 % band and the floor is 0 mV.
.subckt case_mirror in out vdd vss
rin       in    vss  50k
bout      out   vss  i = v(in) / 50k * (1 - 0.0099 * min(1, max(0, (0.31 - v(out)) / 0.01)))
.ends
