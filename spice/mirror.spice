* resistive mirror
.subckt mirror IN X G VSS
* w/l from the overdrive window: g below vdd-0.2 v at slow corners, m2 in triode at fast_cold
XM1 IN G VSS VSS sg13_lv_nmos w=3.5u l=0.5u ng=2
XM2 X G VSS VSS sg13_lv_nmos w=3.5u l=0.5u ng=2

* edge dummies for the common-centroid row
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=1.75u l=0.5u ng=1
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=1.75u l=0.5u ng=1
.ends mirror
