* resistive mirror
.subckt mirror IN X G VSS
* w/l 5.8 from the overdrive window: g below vdd-0.2 v at slow corners, and enough overdrive that
* m2 stays out of moderate inversion at 8 ua, where the 12 db gain would fall with the input
XM1 IN G VSS VSS sg13_lv_nmos w=3.5u l=0.6u ng=2
XM2 X G VSS VSS sg13_lv_nmos w=3.5u l=0.6u ng=2

* edge dummies for the common-centroid row
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=1.75u l=0.6u ng=1
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=1.75u l=0.6u ng=1
.ends mirror
