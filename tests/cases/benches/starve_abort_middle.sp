* ------------------------------------------------------------------------
* starve_abort_middle.sp
* Stand-in cell: ripple, second run finds no operating point
* ------------------------------------------------------------------------

* OUT is held at 0.6 V with a 1 MHz ripple of 30 mV peak to peak. At
* 50 % load node q has no solution, so the second run finds no operating
* point and no figure is printed.
.subckt case_mirror in out vdd vss
rin       in     vss   50k
vsense    out    hold  0
bload     load   vss   v = i(vsense) / (v(in) / 50k)
bhold     hold   vss   v = 0.6 + 15m * sin(6.283185307e6 * time)
bq        q      vss   i = (v(load) > 0.3 && v(load) < 0.7) ? 1 + v(q) * v(q) : v(q)
.ends
