* ------------------------------------------------------------------------
* starve_abort_last.sp
* Stand-in cell: ripple, third run aborts at 150 us
* ------------------------------------------------------------------------

* OUT is held at 0.6 V with a 1 MHz ripple of 30 mV peak to peak. At
* 10 % load node q has no solution from 150 us on, so the third run
* aborts inside the window and no figure is printed.
.subckt case_mirror in out vdd vss
rin       in     vss   50k
vsense    out    hold  0
bload     load   vss   v = i(vsense) / (v(in) / 50k)
bhold     hold   vss   v = 0.6 + 15m * sin(6.283185307e6 * time)
bq        q      vss   i = (v(load) < 0.3 && time > 150u) ? 1 + v(q) * v(q) : v(q)
.ends
