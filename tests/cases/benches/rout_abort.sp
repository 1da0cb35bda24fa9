* ------------------------------------------------------------------------
* rout_abort.sp
* Stand-in cell: 40 MOhm, no solution above 1 V
* ------------------------------------------------------------------------

* I_OUT = I_IN + V_OUT / 40 MOhm, but node q has no solution above
* V_OUT = 1 V. The run at 0.6 V reads 40 MOhm, the run near VDD aborts
* and prints no figure.
.subckt case_mirror in out vdd vss
rin       in    vss  50k
bout      out   vss  i = v(in) / 50k + v(out) / 40meg
bq        q     vss  i = v(out) > 1 ? 1 + v(q) * v(q) : v(q)
.ends
