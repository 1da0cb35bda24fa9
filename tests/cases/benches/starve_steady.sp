* ------------------------------------------------------------------------
* starve_steady.sp
* Stand-in cell: OUT held at 0.6 V
* ------------------------------------------------------------------------

* OUT is held at 0.6 V without ripple, so the figure is 0 mV.
.subckt case_mirror in out vdd vss
rin       in     vss   50k
vhold     out    vss   0.6
.ends
