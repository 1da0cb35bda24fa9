* ------------------------------------------------------------------------
* floor_first.sp
* Stand-in cell: outside 1 % only at 0 V
* ------------------------------------------------------------------------

* I_OUT = I_IN min(1, 0.02 + 196 V_OUT / 1 V) reaches I_IN at the second
* sweep point, 5 mV, and is within 1 % of I_REF from 0.97 V / 196 =
* 4.949 mV on.
.subckt case_mirror in out vdd vss
rin       in    vss  50k
bout      out   vss  i = v(in) / 50k * min(1, 0.02 + 196 * v(out))
.ends
