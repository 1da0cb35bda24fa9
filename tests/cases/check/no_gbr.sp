* ------------------------------------------------------------------------
* no_gbr.sp
* Stand-in cell without the net gbr
* ------------------------------------------------------------------------

.subckt case_check IN OUT VDD VSS
VIN     IN   VSS  {vgate}
VX      x    VSS  0.12
VOS     gb   x    0.17
XREF    x    IN   VSS  VSS  sg13_lv_nmos w=6.5u l=6u
ROUT    OUT  VSS  60k
RDD     VDD  VSS  120k
.ends
