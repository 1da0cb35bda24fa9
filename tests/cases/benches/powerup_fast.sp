* ------------------------------------------------------------------------
* powerup_fast.sp
* Stand-in cell: peak in proportion to the rise rate of VDD
* ------------------------------------------------------------------------

* I_OUT is I_IN (1 + 1 ns x dV(vdd)/dt) while VDD rises. A 1.2 V ramp
* in 10 ns gives 12 %, in 1 us 0.12 %, and a 0.24 V edge in 10 ns 2.4 %.
.subckt case_mirror in out vdd vss
rin       in    vss  50k
bout      out   vss  i = v(in) / 50k * (1 + 1e-9 * max(ddt(v(vdd)), 0))
.ends
