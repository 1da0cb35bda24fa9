* ------------------------------------------------------------------------
* unknown_model.sp
* Stand-in cell with a device of an unknown model
* ------------------------------------------------------------------------

.subckt case_check IN OUT VDD VSS
VIN     IN   VSS  {vgate}
VX      x    VSS  0.12
VOS     gbr  x    0.17
XREF    x    IN   VSS  VSS  sg13_lv_nmos w=6.5u l=6u
XODD    OUT  IN   VSS  VSS  no_such_nmos w=6.5u l=6u
RDD     VDD  VSS  120k
.ends
