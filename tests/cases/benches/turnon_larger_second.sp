* ------------------------------------------------------------------------
* turnon_larger_second.sp
* Stand-in cell: ramp blip, turn-on peaks of 10 %, then 15 %
* ------------------------------------------------------------------------

* The blip comes during the VDD ramp, before I_REF turns on, and must
* not count as turn-on overshoot.
.subckt case_mirror in out vdd vss
rin       in     vss  50k
vshape    shape  vss  pwl(0 1 10.9u 1 11u 1.1 11.1u 1 12.9u 1 13u 1.15 13.1u 1)
bout      out    vss  i = v(in) / 50k * v(shape)
iblip     out    vss  pwl(0 0 0.4u 0 0.5u 20u 0.6u 0)
.ends
