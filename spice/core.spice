* amplifier core: resistive mirror, level shifter and conveyor
.subckt core IN G GC X XS Y S IB4 IOUT IMON IBC VDD VSS PDI PDIB
XMIR IN X G VSS mirror
XSH IN GC S IB4 VDD VSS PDI PDIB shifter
XCC Y X XS IOUT IMON IBC VDD VSS PDI PDIB conveyor

* estimated wire loads
XWIN IN VSS cparasitic c=8f
XWG G VSS cparasitic c=6f
XWX X VSS cparasitic c=8f
XWY Y VSS cparasitic c=5f
XWS S VSS cparasitic c=5f
.ends core
