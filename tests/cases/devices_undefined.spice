* Test netlist: an instance of a subcircuit that no file defines.
.subckt mid VDD OUT VSS
xl1 OUT g VSS nosuchcell
.ends
