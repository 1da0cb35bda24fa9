* ------------------------------------------------------------------------
* time_abort.sp
* Stand-in cell: exact copy, no solution after 2 us
* ------------------------------------------------------------------------

* I_OUT is I_IN, but node q has no solution once the time passes 2 us,
* so every transient run aborts there and no figure may be printed.
.subckt case_mirror in out vdd vss
rin       in    vss  50k
bout      out   vss  i = v(in) / 50k
bq        q     vss  i = time > 2u ? 1 + v(q) * v(q) : v(q)
.ends
