* ------------------------------------------------------------------------
* no_ref.sp
* Stand-in cell: the x to VSS finger has its gate off IN
* ------------------------------------------------------------------------

.subckt case_check IN OUT VDD VSS
VIN     IN   VSS  {vgate}
VGATE   g    VSS  {vgate}
VX      x    VSS  0.12
VOS     gbr  x    0.17
XREF    x    g    VSS  VSS  sg13_lv_nmos w=6.5u l=6u
ROUT    OUT  VSS  60k
RDD     VDD  VSS  120k
.ends
