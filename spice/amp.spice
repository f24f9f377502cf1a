* tayvo with its three loops open at block boundaries
.subckt amp IN IOUT IMON VREF G1 G0 T4 T3 T2 T1 T0 PD GC G XS X SS S VDD VSS
XCORE IN G GC X XS VC2 S IB4 IOUT IMON IBC VDD VSS PDI PDIB core
XDRV VC1 S SS IBV VDD VSS PDI PDIB vc1drv
XBIAS GC IB4 IBV IBC VTAP IN PD RDY VDD VSS ibias
XLAD VREF VC1 VC2 VTAP G1 G0 T4 T3 T2 T1 T0 PD VDD VSS ladder
XPDC PD RDY PDI PDIB VDD VSS pdctl

* estimated wire loads of the routes between blocks
XWVC1 VC1 VSS cparasitic c=15f
XWVC2 VC2 VSS cparasitic c=15f
XWIB4 IB4 VSS cparasitic c=10f
XWGC GC VSS cparasitic c=20f $ ib route from ibias to the m3c drain and the m1/m2 gates, about 150 um
XWIN IN VSS cparasitic c=20f $ overdrive route from ibias to in, about 150 um
XWIBV IBV VSS cparasitic c=10f
XWIBC IBC VSS cparasitic c=10f
XWOUT IOUT VSS cparasitic c=20f
XWMON IMON VSS cparasitic c=10f
XWPDI PDI VSS cparasitic c=20f
XWPDIB PDIB VSS cparasitic c=20f

* dc hint: the gate loop and the vc1 loop converge from their working point
.nodeset v(G)=0.65 v(GC)=0.65 v(IN)=0.03 v(S)=0.03 v(SS)=0.03
.ends amp
