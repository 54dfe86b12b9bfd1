* Test netlist for scripts/merge_parallel.tcl: a parameter it cannot read.
.subckt cell A B G VSS
XA1 A G B VSS sg13_hv_nmos w=10u l=0.45u junk
.ends cell
