* ------------------------------------------------------------------------
* floor_abort_last.sp
* Stand-in cell: exact copy, no solution at 1.2 V
* ------------------------------------------------------------------------

* I_OUT is I_IN, but node q has no solution above V_OUT = 1.1975 V, so
* the sweep aborts at its last point, 1.2 V, and no figure is printed.
.subckt case_mirror in out vdd vss
rin       in    vss  50k
bout      out   vss  i = v(in) / 50k
bq        q     vss  i = v(out) > 1.1975 ? 1 + v(q) * v(q) : v(q)
.ends
