* ------------------------------------------------------------------------
* hidden_ref.sp
* Stand-in cell whose second M_REF finger is left out by .if
* ------------------------------------------------------------------------

* The tool sees both fingers, ngspice only the first, so the vth of the
* second is not printed.
.subckt case_check IN OUT VDD VSS
VIN     IN   VSS  {vgate}
VX      x    VSS  0.12
VOS     gbr  x    0.17
XREF_A  x    IN   VSS  VSS  sg13_lv_nmos w=6.5u l=6u
.if (0)
XREF_B  x    IN   VSS  VSS  sg13_lv_nmos w=6.5u l=6u
.endif
ROUT    OUT  VSS  60k
RDD     VDD  VSS  120k
.ends
