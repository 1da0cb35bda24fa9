* ------------------------------------------------------------------------
* linear_low.sp
* Stand-in cell: ratio 0.99, output resistance 25 MOhm
* ------------------------------------------------------------------------

* I_OUT = 0.99 I_REF + (V_OUT - 0.6) / 25 MOhm, V(x) = 200 mV, I_DD = 5 uA
.subckt case_mirror in out vdd vss
rin       in    vss  50k
gcopy     out   mid  in  vss  19.8u
rout      out   mid  25meg
vmid      mid   vss  0.6
rtop      vdd   x    200k
rbottom   x     vss  40k
.ends
