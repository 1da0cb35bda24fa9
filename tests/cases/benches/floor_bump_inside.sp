* ------------------------------------------------------------------------
* floor_bump_inside.sp
* Stand-in cell: ramp, then 0.99 % bump to 0.7 V
* ------------------------------------------------------------------------

* I_OUT rises as in floor_ramp.sp and is 0.99 % high from 0.6 V to 0.7 V,
* inside the 1 % band, so the floor stays at 148.5 mV.
.subckt case_mirror in out vdd vss
rin       in    vss  50k
bout      out   vss  i = v(in) / 50k * min(1, v(out) / 0.15)
+                        * (1 + 0.0099 * min(1, max(0, min(v(out) - 0.59, 0.71 - v(out)) / 0.01)))
.ends
