.subckt pdctl PD RDY PDI PDIB VDD VSS

* ready inverted
XRBP RDYB RDY VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XRBN RDYB RDY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCRB VDD RDYB cap_cmim w=4u l=4u $ holds rdyb high while the supply ramps

* nor of pd and rdyb
XNP1 NM PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNP2 NX RDYB NM VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNN1 NX PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNN2 NX RDYB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCNX NX VSS cap_cmim w=4u l=4u $ holds nx low while the supply ramps

* output drivers, 200 ff each
* kept small because their off leakage is the block's only current
XDP1 PDI NX VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDN1 PDI NX VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDP2 PDIB PDI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDN2 PDIB PDI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends
