* ------------------------------------------------------------------------
* floor_top.sp
* Stand-in cell: ramp, leaves 1 % from 1.125 V
* ------------------------------------------------------------------------

* I_OUT rises as in floor_ramp.sp and climbs 2 % per 50 mV above 1.1 V,
* so it leaves the 1 % band at 1.125 V and never returns. The floor is
* the top of the sweep, 1200 mV at VDD = 1.2 V.
.subckt case_mirror in out vdd vss
rin       in    vss  50k
bout      out   vss  i = v(in) / 50k * min(1, v(out) / 0.15) * (1 + 0.02 * max(0, (v(out) - 1.1) / 0.05))
.ends
