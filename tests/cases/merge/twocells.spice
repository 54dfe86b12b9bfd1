* Test netlist for scripts/merge_parallel.tcl: two subcircuits, which it does not take.
.subckt a X VSS
XA1 X X VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends a
.subckt b X VSS
XB1 X X VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends b
