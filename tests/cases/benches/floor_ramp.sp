* ------------------------------------------------------------------------
* floor_ramp.sp
* Stand-in cell: I_OUT ramps up to 0.15 V
* ------------------------------------------------------------------------

* I_OUT = I_IN min(1, V_OUT / 0.15 V) is within 1 % of I_REF from
* 148.5 mV on.
.subckt case_mirror in out vdd vss
rin       in    vss  50k
bout      out   vss  i = v(in) / 50k * min(1, v(out) / 0.15)
.ends
