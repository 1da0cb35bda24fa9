* ------------------------------------------------------------------------
* unequal_short_first.sp
* Stand-in cell: M_REF fingers of 6 um and 0.5 um, short first
* ------------------------------------------------------------------------

* V(x) is 120 mV and V_OS 170 mV. V(IN) is vgate, from the header of the test.
.subckt case_check in out vdd vss
vin     in   vss  {vgate}
vx      x    vss  0.12
vos     gbr  x    0.17
xshort  vss  in   x    vss  sg13_lv_nmos w=6.5u l=0.5u
xlong   x    in   vss  vss  sg13_lv_nmos w=6.5u l=6u
rout    out  vss  60k
rdd     vdd  vss  120k
.ends
