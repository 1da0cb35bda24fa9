* ------------------------------------------------------------------------
* linear_high.sp
* Stand-in cell: ratio 1.01, output resistance 40 MOhm
* ------------------------------------------------------------------------

* I_OUT = 1.01 I_REF + (V_OUT - 0.6) / 40 MOhm, V(x) = 200 mV, I_DD = 5 uA
.subckt case_mirror in out vdd vss
rin       in    vss  50k
gcopy     out   mid  in  vss  20.2u
rout      out   mid  40meg
vmid      mid   vss  0.6
rtop      vdd   x    200k
rbottom   x     vss  40k
.ends
