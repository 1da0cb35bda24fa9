* ------------------------------------------------------------------------
* two_fingers.sp
* Stand-in cell: M_REF as two fingers, one swapped
* ------------------------------------------------------------------------

* V(x) is 120 mV and V_OS 170 mV. V(IN) is vgate, from the header of the test.
.SUBCKT case_check IN OUT VDD VSS
VIN     IN   VSS  {vgate}
VX      x    VSS  0.12
VOS     gbr  x    0.17
XREF_A  x    IN   VSS  VSS  sg13_lv_nmos w=6.5u l=6u
XREF_B  VSS  IN   x    VSS  sg13_lv_nmos
+ w=6.5u
* length of the swapped finger
+ l=6u

* gate on IN, but not between x and VSS
XOUT    y    IN   VSS  VSS  sg13_lv_nmos w=6.5u l=0.5u
XBIAS   pb   IN   x    VSS  sg13_lv_nmos w=6.5u l=0.5u
VY      y    VSS  0.3
VPB     pb   VSS  0.5
ROUT    OUT  VSS  60k
RDD     VDD  VSS  120k
.ENDS
