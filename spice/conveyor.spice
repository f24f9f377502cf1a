* first-generation current conveyor, x follows y and the x current is mirrored out

.subckt conveyor Y X XS IOUT IMON IBC VDD VSS PDI PDIB

* follower
XA Y XS gx IBC VDD VSS PDI PDIB ota
XMX d gx X VSS sg13_lv_nmos w=28u l=0.13u ng=4 ; wide for a low overdrive, so at 12 dB its gate stays 0.1 V inside the ota output range

* power-down header, footer and clamp
XHD vddm PDI VDD VDD sg13_lv_pmos w=32u l=0.3u ng=8 ; 240 uA peak, shared by every mirror source; l 0.3 um leaks an eighth of minimum length in power-down
XFT vssb PDIB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; bias branches only
XPU d PDIB vddm vddm sg13_lv_pmos w=1u l=0.13u ng=1 ; clamp only, minimum length

* cascode gate bias, 2.5 uA from the ota reference
XB1 nb IBC vddm vddm sg13_lv_pmos w=5u l=2u ng=1 ; a quarter of the ota reference diode
XB2 nb nb vssb VSS sg13_lv_nmos w=2u l=2u ng=1 ; long for matching with XB3
XB3 vbc nb vssb VSS sg13_lv_nmos w=2u l=2u ng=1 ; copies XB2
XB4 vbc vbc vddm vddm sg13_lv_pmos w=0.5u l=3u ng=1 ; narrow diode, vbc about 0.8 V below the rail so xmi and xmo stay out of triode

* input side
XMI ei d vddm vddm sg13_lv_pmos w=80u l=1u ng=8 ; vdsat near 0.17 V at 70 uA, in saturation at fast_hot where the ratio follows their vds
XCI d vbc ei vddm sg13_lv_pmos w=40u l=0.5u ng=4 ; short for a small mirror-node cap

* iout, one to one
XMO eo d vddm vddm sg13_lv_pmos w=80u l=1u ng=8 ; matches XMI
XCO IOUT vbc eo vddm sg13_lv_pmos w=40u l=0.5u ng=4 ; matches XCI

* imon, one quarter
XMM em d vddm vddm sg13_lv_pmos w=20u l=1u ng=2 ; a quarter of XMI
XCM IMON vbc em vddm sg13_lv_pmos w=10u l=0.5u ng=1 ; a quarter of XCI

.ends
