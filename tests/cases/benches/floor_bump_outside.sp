* ------------------------------------------------------------------------
* floor_bump_outside.sp
* Stand-in cell: ramp, then 1.5 % bump to 0.7 V
* ------------------------------------------------------------------------

* I_OUT rises as in floor_ramp.sp, is 1.5 % high from 0.6 V to 0.7 V and
* returns to I_IN by 0.71 V. It last enters the 1 % band at
* 0.71 V - 0.01 V / 1.5 = 703.333 mV.
.subckt case_mirror in out vdd vss
rin       in    vss  50k
bout      out   vss  i = v(in) / 50k * min(1, v(out) / 0.15)
+                        * (1 + 0.015 * min(1, max(0, min(v(out) - 0.59, 0.71 - v(out)) / 0.01)))
.ends
