* ------------------------------------------------------------------------
* starve_first.sp
* Stand-in cell: ripple of 24, 12 and 6 mV
* ------------------------------------------------------------------------

* OUT is held at 0.6 V with a 1 MHz ripple set by the load current into
* OUT: 24 mV at 90 % of I_REF, 12 mV at 50 % and 6 mV at 10 %, so the
* figure is 24 mV.
.subckt case_mirror in out vdd vss
rin       in     vss   50k
vsense    out    hold  0
bload     load   vss   v = i(vsense) / (v(in) / 50k)
bamp      amp    vss   v = v(load) > 0.7 ? 12m : (v(load) > 0.3 ? 6m : 3m)
bhold     hold   vss   v = 0.6 + v(amp) * sin(6.283185307e6 * time)
.ends
