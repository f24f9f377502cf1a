.subckt pdctl PD RDY PDI PDIB VDD VSS
.ends
