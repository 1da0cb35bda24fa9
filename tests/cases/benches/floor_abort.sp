* ------------------------------------------------------------------------
* floor_abort.sp
* Stand-in cell: exact copy, no solution above 0.7 V
* ------------------------------------------------------------------------

* I_OUT is I_IN, but node q has no solution above V_OUT = 0.7 V, so the
* sweep aborts at 0.705 V and no figure is printed.
.subckt case_mirror in out vdd vss
rin       in    vss  50k
bout      out   vss  i = v(in) / 50k
bq        q     vss  i = v(out) > 0.7 ? 1 + v(q) * v(q) : v(q)
.ends
