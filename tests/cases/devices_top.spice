* Test netlist for scripts/devices.tcl: two levels, a kit MOS at each, passives, a continuation line.
.subckt leaf A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XR1 A n1 VSS rppd w=1e-6 l=2e-6 m=1 b=0
XC1 n1 VSS cap_cmim w=5e-6 l=5e-6 m=1
.ends
.subckt mid VDD OUT VSS
XM2 OUT g VDD
+ VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xl1 OUT g VSS leaf
.ends
