* vc1 level shifter
.subckt shifter IN GC S B4C VDD VSS PDI PDIB
* m3/m4 in weak inversion, large area for sigma(vgs3-vgs4) near 0.6 mV
XM3 D3 B4 IN VSS sg13_lv_nmos w=40u l=2u ng=4
XM4 B4 B4 S VSS sg13_lv_nmos w=40u l=2u ng=4

* cascode pair; m4c stacked on m4 sets vds3 near vgs4
XM3C GC B4C D3 VSS sg13_lv_nmos w=10u l=0.5u ng=2
XM4C B4C B4C B4 VSS sg13_lv_nmos w=10u l=0.5u ng=2

* power-down: g to vdd so m1 sinks the photodiode current, cascode gates to vss
XMPG GC PDIB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNB B4C PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB4 B4 PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* input clamp: carries the photodiode current into vdd while the supply is still below a threshold
XDCL IN VDD dpantenna l=2u w=2u
.ends shifter
