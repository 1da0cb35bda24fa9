* ------------------------------------------------------------------------
* starve_late.sp
* Stand-in cell: 30 mV ripple that ends at 101 us
* ------------------------------------------------------------------------

* OUT is held at 0.6 V with a 1 MHz ripple of 30 mV peak to peak in every
* run, which ends at 101 us, one period into the window. The figure is
* 30 mV.
.subckt case_mirror in out vdd vss
rin       in     vss   50k
bhold     out    vss   v = 0.6 + 15m * sin(6.283185307e6 * time) * (time < 101u)
.ends
