* tiny: an analog top for the port reader
* VDD VSS            analog supply 1.08-1.32 V
* LP LN              tank nodes, VDD +- A/2
* CAP0..2            cap-bank code, 0..VDDD
* CMP                comparator out
.subckt timbrel VDD VSS LP
+ LN CAP0 CAP1 CAP2 CMP
R1 VDD VSS 1k
.ends timbrel
