* amplifier core: resistive mirror, level shifter and conveyor
.subckt core IN G GC X XS Y S IB4 IOUT IMON IBC VDD VSS PDI PDIB
XMIR IN X G VSS mirror
XSH IN GC S IB4 VDD VSS PDI PDIB shifter
XCC Y X XS IOUT IMON IBC VDD VSS PDI PDIB conveyor
.ends core
