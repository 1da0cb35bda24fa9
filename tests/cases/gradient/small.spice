* hand-written test case of Magic's flat netlist
.subckt flat
X0 a VSS cap_cmim l=20u w=20u
X1 a g VSS VSS sg13_lv_nmos w=7u l=6u
X2 VDD g a VDD sg13_lv_pmos w=2u l=2.5u
X3 VSS g a VSS sg13_lv_nmos w=7u l=6u
.ends
