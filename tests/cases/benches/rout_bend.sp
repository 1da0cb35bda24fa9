* ------------------------------------------------------------------------
* rout_bend.sp
* Stand-in cell: output resistance 40 MOhm, 20 MOhm at 1.15 V
* ------------------------------------------------------------------------

* I_OUT = I_IN + 25 nS (V_OUT - 0.6) (1 + (V_OUT - 0.6) / 1.1 V), whose
* slope is 25 nS at 0.6 V and 50 nS at 1.15 V. R_OUT is 40 MOhm at 0.6 V
* and 20 MOhm at VDD - 50 mV with VDD = 1.2 V.
.subckt case_mirror in out vdd vss
rin       in    vss  50k
bout      out   vss  i = v(in) / 50k + 25n * (v(out) - 0.6) * (1 + (v(out) - 0.6) / 1.1)
.ends
