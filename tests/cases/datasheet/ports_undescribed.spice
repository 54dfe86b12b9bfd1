* tiny: CLK is a port without a line in the header comment
* VDD VSS            analog supply
* EN                 enable
.subckt timbrel VDD VSS EN CLK
.ends timbrel
