* vc1 driver
.subckt vc1drv VC1 S SS IBV VDD VSS PDI PDIB
XA SS VC1 OUT IBV VDD VSS PDI PDIB ota

* shunt in triode near 30 mV
XMSH S OUT VSS VSS sg13_lv_nmos w=2.4u l=0.5u ng=1 ; its gate stays 0.1 V inside the ota output range from 7 to 17 uA

* extra compensation: the b4 and s poles sit a few times above the ota's own crossover
XCC OUT VSS cap_cmim w=30u l=30u
.ends vc1drv
