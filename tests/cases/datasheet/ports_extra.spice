* tiny: DONE is described but is no port
* VDD VSS            analog supply
* DONE               done flag
.subckt timbrel VDD VSS
.ends timbrel
