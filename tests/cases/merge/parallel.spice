* Test netlist for scripts/merge_parallel.tcl: parallel fingers, a swapped one, and ones that must not merge.
.subckt cell A B G VSS
XA1 A G B VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
XA2 A G B VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
XA3 B G A VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
XW1 A G B VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=5u l=0.45u pre_layout=0
XG1 A B B VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
XS1 B G A VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
XM1 A G VSS VSS sg13_lv_nmos w=1u l=0.13u m=3
XM2 A G VSS VSS sg13_lv_nmos w=1u l=0.13u
XC1 A VSS cap_cmim w=5e-6 l=5e-6
C1 A VSS 1.5f
.ends cell
