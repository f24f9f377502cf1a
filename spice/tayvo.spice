* tayvo programmable-gain current amplifier, loops closed
.subckt tayvo IN IOUT IMON VREF G1 G0 T4 T3 T2 T1 T0 PD VDD VSS
XAMP IN IOUT IMON VREF G1 G0 T4 T3 T2 T1 T0 PD G G X X S S VDD VSS amp
.ends tayvo
