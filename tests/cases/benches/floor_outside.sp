* ------------------------------------------------------------------------
* floor_outside.sp
* Stand-in cell: 1.01 % high below 0.3 V
* ------------------------------------------------------------------------

* I_OUT is 1.01 % over I_IN below 0.3 V and returns to I_IN by 0.31 V.
* It enters the 1 % band at 0.31 V - 0.01 V / 1.01 = 300.099 mV.
.subckt case_mirror in out vdd vss
rin       in    vss  50k
bout      out   vss  i = v(in) / 50k * (1 + 0.0101 * min(1, max(0, (0.31 - v(out)) / 0.01)))
.ends
