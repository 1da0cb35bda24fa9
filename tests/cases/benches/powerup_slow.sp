* ------------------------------------------------------------------------
* powerup_slow.sp
* Stand-in cell: lasting rise after VDD dwells between 0.3 V and 0.9 V
* ------------------------------------------------------------------------

* A 1 uA source charges 1 pF while VDD lies between 0.3 V and 0.9 V, and
* I_OUT is I_IN (1 + 0.4 V(dwell) / 1 V). A 1.2 V ramp in 1 us dwells
* 0.5 us (20 %), in 10 ns 5 ns (0.2 %), and a 1.32 V ramp in 1 us dwells
* 0.4545 us (18.18 %).
.subckt case_mirror in out vdd vss
rin       in     vss  50k
bdwell    vss    dwell  i = (v(vdd) > 0.3 && v(vdd) < 0.9) ? 1u : 0
cdwell    dwell  vss  1p
bout      out    vss  i = v(in) / 50k * (1 + 0.4 * v(dwell))
.ends
