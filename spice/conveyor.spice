* first-generation current conveyor, x follows y and the x current is mirrored out

.subckt conveyor Y X XS IOUT IMON IBC VDD VSS PDI PDIB

* follower
XA Y XS gx IBC VDD VSS PDI PDIB ota
XMX d gx X VSS sg13_lv_nmos w=6u l=0.13u ng=1 ; gate stays within 0.33 to 0.78 V over corners and codes

* power-down header, footer and clamp
XHD vddm PDI VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 ; 240 uA peak, shared by every mirror source
XFT vssb PDIB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; bias branches only
XPU d PDIB vddm vddm sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, clamp only

* cascode gate bias, 2.5 uA from the ota reference
XB1 nb IBC vddm vddm sg13_lv_pmos w=5u l=2u ng=1 ; a quarter of the ota reference diode
XB2 nb nb vssb VSS sg13_lv_nmos w=2u l=2u ng=1 ; long for matching with XB3
XB3 vbc nb vssb VSS sg13_lv_nmos w=2u l=2u ng=1 ; copies XB2
XB4 vbc vbc vddm vddm sg13_lv_pmos w=1u l=3u ng=1 ; narrow diode, vbc about 0.75 V below the rail

* input side
XMI ei d vddm vddm sg13_lv_pmos w=40u l=1u ng=4 ; 95 uA with vdsat under 0.2 V
XCI d vbc ei vddm sg13_lv_pmos w=40u l=0.5u ng=4 ; short for a small mirror-node cap

* iout, one to one
XMO eo d vddm vddm sg13_lv_pmos w=40u l=1u ng=4 ; matches XMI
XCO IOUT vbc eo vddm sg13_lv_pmos w=40u l=0.5u ng=4 ; matches XCI

* imon, one quarter
XMM em d vddm vddm sg13_lv_pmos w=10u l=1u ng=1 ; a quarter of XMI
XCM IMON vbc em vddm sg13_lv_pmos w=10u l=0.5u ng=1 ; a quarter of XCI

.ends
