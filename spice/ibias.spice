.subckt ibias_open IB IB4 IBV IBC VTAP IOV PD RDY OUT SHG VDD VSS

* power-down inverter
XPDP PDB PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPDN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* square-law core
XMA0 VG VG MA1 VSS sg13_lv_nmos w=1.75u l=0.5u ng=1 $ m1 finger in series keeps its w/l offsets
XMA1 MA1 VG MA2 VSS sg13_lv_nmos w=1.75u l=0.5u ng=1
XMA2 MA2 VG MA3 VSS sg13_lv_nmos w=1.75u l=0.5u ng=1
XMA3 MA3 VG S VSS sg13_lv_nmos w=1.75u l=0.5u ng=1
XMB0 PB VG MB1 VSS sg13_lv_nmos w=1.75u l=0.5u ng=1
XMB1 MB1 VG MB2 VSS sg13_lv_nmos w=1.75u l=0.5u ng=1
XMB2 MB2 VG MB3 VSS sg13_lv_nmos w=1.75u l=0.5u ng=1
XMB3 MB3 VG MB4 VSS sg13_lv_nmos w=1.75u l=0.5u ng=1
XMB4 MB4 VG MB5 VSS sg13_lv_nmos w=1.75u l=0.5u ng=1
XMB5 MB5 VG MB6 VSS sg13_lv_nmos w=1.75u l=0.5u ng=1
XMB6 MB6 VG VSS VSS sg13_lv_nmos w=1.75u l=0.5u ng=1
XSB HB PD VDD VDD sg13_lv_pmos w=12u l=0.3u ng=1 $ headers 1 um a unit; l 0.3 um leaks an eighth of minimum length in power-down
XPB0 XB PB HB VDD sg13_lv_pmos w=8u l=4u ng=1 $ one unit carries about 1 ua
XPB1 XB PB HB VDD sg13_lv_pmos w=8u l=4u ng=1
XPB2 XB PB HB VDD sg13_lv_pmos w=8u l=4u ng=1
XPB3 XB PB HB VDD sg13_lv_pmos w=8u l=4u ng=1
XPB4 XB PB HB VDD sg13_lv_pmos w=8u l=4u ng=1
XPB5 XB PB HB VDD sg13_lv_pmos w=8u l=4u ng=1
XPB6 XB PB HB VDD sg13_lv_pmos w=8u l=4u ng=1
XPB7 XB PB HB VDD sg13_lv_pmos w=8u l=4u ng=1
XPB8 XB PB HB VDD sg13_lv_pmos w=8u l=4u ng=1
XPB9 XB PB HB VDD sg13_lv_pmos w=8u l=4u ng=1
XPB10 XB PB HB VDD sg13_lv_pmos w=8u l=4u ng=1
XPB11 XB PB HB VDD sg13_lv_pmos w=8u l=4u ng=1
XPBC0 PB PC XB VDD sg13_lv_pmos w=8u l=0.5u ng=1 $ weak inversion, low vdsat, small gate area so pc settles fast
XPBC1 PB PC XB VDD sg13_lv_pmos w=8u l=0.5u ng=1
XPBC2 PB PC XB VDD sg13_lv_pmos w=8u l=0.5u ng=1
XPBC3 PB PC XB VDD sg13_lv_pmos w=8u l=0.5u ng=1
XPBC4 PB PC XB VDD sg13_lv_pmos w=8u l=0.5u ng=1
XPBC5 PB PC XB VDD sg13_lv_pmos w=8u l=0.5u ng=1
XPBC6 PB PC XB VDD sg13_lv_pmos w=8u l=0.5u ng=1
XPBC7 PB PC XB VDD sg13_lv_pmos w=8u l=0.5u ng=1
XPBC8 PB PC XB VDD sg13_lv_pmos w=8u l=0.5u ng=1
XPBC9 PB PC XB VDD sg13_lv_pmos w=8u l=0.5u ng=1
XPBC10 PB PC XB VDD sg13_lv_pmos w=8u l=0.5u ng=1
XPBC11 PB PC XB VDD sg13_lv_pmos w=8u l=0.5u ng=1
XSA HA PD VDD VDD sg13_lv_pmos w=4u l=0.3u ng=1
XPA0 XA PB HA VDD sg13_lv_pmos w=8u l=4u ng=1
XPA1 XA PB HA VDD sg13_lv_pmos w=8u l=4u ng=1
XPA2 XA PB HA VDD sg13_lv_pmos w=8u l=4u ng=1
XPA3 XA PB HA VDD sg13_lv_pmos w=8u l=4u ng=1
XPAC0 VG PC XA VDD sg13_lv_pmos w=8u l=0.5u ng=1
XPAC1 VG PC XA VDD sg13_lv_pmos w=8u l=0.5u ng=1
XPAC2 VG PC XA VDD sg13_lv_pmos w=8u l=0.5u ng=1
XPAC3 VG PC XA VDD sg13_lv_pmos w=8u l=0.5u ng=1

* shunt loop holding s at vtap
XST HT PD VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XPT0 TAIL PB HT VDD sg13_lv_pmos w=8u l=4u ng=1
XPT1 TAIL PB HT VDD sg13_lv_pmos w=8u l=4u ng=1
XPI1 OUT VTAP TAIL VDD sg13_lv_pmos w=16u l=4u ng=1
XPI2 OD S TAIL VDD sg13_lv_pmos w=16u l=4u ng=1
XNL1 OD OD VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XNL2 OUT OD VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XSH S SHG VSS VSS sg13_lv_nmos w=4u l=1u ng=1 $ sinks ia at 0.2 v drain
XCC OUT S cap_cmim w=20u l=20u

* cascode bias
XPCB PC PC VDD VDD sg13_lv_pmos w=1.5u l=3u ng=1 $ weak diode, about 0.3 v across the mirror units
XNCS PC VG HNCS VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 $ about 1 ua, pc is not critical
XSNCS HNCS PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSNCB HNCB PD VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1
XPNCB0 XNCB PB HNCB VDD sg13_lv_pmos w=8u l=4u ng=1
XPNCBC0 NC PC XNCB VDD sg13_lv_pmos w=8u l=0.5u ng=1
XNCB NC NC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1

* nmos reference
XSNR HNR PD VDD VDD sg13_lv_pmos w=3u l=0.3u ng=1
XPNR0 XNR PB HNR VDD sg13_lv_pmos w=8u l=4u ng=1
XPNR1 XNR PB HNR VDD sg13_lv_pmos w=8u l=4u ng=1
XPNR2 XNR PB HNR VDD sg13_lv_pmos w=8u l=4u ng=1
XPNRC0 NB PC XNR VDD sg13_lv_pmos w=8u l=0.5u ng=1
XPNRC1 NB PC XNR VDD sg13_lv_pmos w=8u l=0.5u ng=1
XPNRC2 NB PC XNR VDD sg13_lv_pmos w=8u l=0.5u ng=1
XNNRC0 NB NC YNR VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNNRC1 NB NC YNR VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNNRC2 NB NC YNR VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNNR0 YNR NB LNR VSS sg13_lv_nmos w=2u l=2u ng=1
XNNR1 YNR NB LNR VSS sg13_lv_nmos w=2u l=2u ng=1
XNNR2 YNR NB LNR VSS sg13_lv_nmos w=2u l=2u ng=1
XTNR LNR PDB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* outputs
XSIB HIB PD VDD VDD sg13_lv_pmos w=12u l=0.13u ng=1
XPIB0 XIB PB HIB VDD sg13_lv_pmos w=8u l=4u ng=1 $ core unit; 384 um2 a side holds the ib/ib4 drift to about 0.1 % of gain, and pb charges in time
XPIB1 XIB PB HIB VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB2 XIB PB HIB VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB3 XIB PB HIB VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB4 XIB PB HIB VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB5 XIB PB HIB VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB6 XIB PB HIB VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB7 XIB PB HIB VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB8 XIB PB HIB VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB9 XIB PB HIB VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB10 XIB PB HIB VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB11 XIB PB HIB VDD sg13_lv_pmos w=8u l=4u ng=1
XPIBC0 IB CIB XIB VDD sg13_lv_pmos w=24u l=0.5u ng=4 $ one short cascode keeps the drain capacitance on the output low
XSIB4 HIB4 PD VDD VDD sg13_lv_pmos w=12u l=0.13u ng=1
XPIB40 XIB4 PB HIB4 VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB41 XIB4 PB HIB4 VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB42 XIB4 PB HIB4 VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB43 XIB4 PB HIB4 VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB44 XIB4 PB HIB4 VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB45 XIB4 PB HIB4 VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB46 XIB4 PB HIB4 VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB47 XIB4 PB HIB4 VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB48 XIB4 PB HIB4 VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB49 XIB4 PB HIB4 VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB410 XIB4 PB HIB4 VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB411 XIB4 PB HIB4 VDD sg13_lv_pmos w=8u l=4u ng=1
XPIB4C0 IB4 CIB4 XIB4 VDD sg13_lv_pmos w=24u l=0.5u ng=4 $ one short cascode keeps the drain capacitance on the output low
XNIBVC0 IBV NC YIBV VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNIBVC1 IBV NC YIBV VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNIBVC2 IBV NC YIBV VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNIBVC3 IBV NC YIBV VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNIBVC4 IBV NC YIBV VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNIBVC5 IBV NC YIBV VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNIBVC6 IBV NC YIBV VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNIBVC7 IBV NC YIBV VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNIBVC8 IBV NC YIBV VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNIBVC9 IBV NC YIBV VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNIBV0 YIBV NB LIBV VSS sg13_lv_nmos w=2u l=2u ng=1
XNIBV1 YIBV NB LIBV VSS sg13_lv_nmos w=2u l=2u ng=1
XNIBV2 YIBV NB LIBV VSS sg13_lv_nmos w=2u l=2u ng=1
XNIBV3 YIBV NB LIBV VSS sg13_lv_nmos w=2u l=2u ng=1
XNIBV4 YIBV NB LIBV VSS sg13_lv_nmos w=2u l=2u ng=1
XNIBV5 YIBV NB LIBV VSS sg13_lv_nmos w=2u l=2u ng=1
XNIBV6 YIBV NB LIBV VSS sg13_lv_nmos w=2u l=2u ng=1
XNIBV7 YIBV NB LIBV VSS sg13_lv_nmos w=2u l=2u ng=1
XNIBV8 YIBV NB LIBV VSS sg13_lv_nmos w=2u l=2u ng=1
XNIBV9 YIBV NB LIBV VSS sg13_lv_nmos w=2u l=2u ng=1
XTIBV LIBV PDB VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XNIBCC0 IBC NC YIBC VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNIBCC1 IBC NC YIBC VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNIBCC2 IBC NC YIBC VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNIBCC3 IBC NC YIBC VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNIBCC4 IBC NC YIBC VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNIBCC5 IBC NC YIBC VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNIBCC6 IBC NC YIBC VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNIBCC7 IBC NC YIBC VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNIBCC8 IBC NC YIBC VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNIBCC9 IBC NC YIBC VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNIBC0 YIBC NB LIBC VSS sg13_lv_nmos w=2u l=2u ng=1
XNIBC1 YIBC NB LIBC VSS sg13_lv_nmos w=2u l=2u ng=1
XNIBC2 YIBC NB LIBC VSS sg13_lv_nmos w=2u l=2u ng=1
XNIBC3 YIBC NB LIBC VSS sg13_lv_nmos w=2u l=2u ng=1
XNIBC4 YIBC NB LIBC VSS sg13_lv_nmos w=2u l=2u ng=1
XNIBC5 YIBC NB LIBC VSS sg13_lv_nmos w=2u l=2u ng=1
XNIBC6 YIBC NB LIBC VSS sg13_lv_nmos w=2u l=2u ng=1
XNIBC7 YIBC NB LIBC VSS sg13_lv_nmos w=2u l=2u ng=1
XNIBC8 YIBC NB LIBC VSS sg13_lv_nmos w=2u l=2u ng=1
XNIBC9 YIBC NB LIBC VSS sg13_lv_nmos w=2u l=2u ng=1
XTIBC LIBC PDB VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1

* overdrive current into in
* only m1 needs more overdrive in the cold, so this enters in and leaves ib and m3 alone. the
* diode carries the sink's current less vsg/r, which falls faster with temperature than beta:
* at ss the four outputs give 3.2 ua at -10 c and 0.5 ua at 100 c, where g has no headroom left
XSOV HOV PD VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XROV HOV OVY VSS rppd w=0.5u l=400u b=0 $ about 210 kohm across the diode
XDOV OVY OVY HOV VDD sg13_lv_pmos w=8u l=4u ng=1
XPOV0 IOV OVY HOV VDD sg13_lv_pmos w=8u l=4u ng=1 $ four times the diode
XPOV1 IOV OVY HOV VDD sg13_lv_pmos w=8u l=4u ng=1
XPOV2 IOV OVY HOV VDD sg13_lv_pmos w=8u l=4u ng=1
XPOV3 IOV OVY HOV VDD sg13_lv_pmos w=8u l=4u ng=1
XNOVC OVY NC YOV VSS sg13_lv_nmos w=8u l=0.5u ng=1 $ two units of the ibv cascode
XNOV YOV NB LOV VSS sg13_lv_nmos w=4u l=2u ng=1 $ two units of the ibv sink
XTOV LOV PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* regulated ib and ib4 cascodes
* a folded nmos pair for each output holds the unit drains at the replica level xr, so ib and ib4
* see the same unit vds whatever their loads, and g sees hundreds of mohm with 0.36 v of headroom
XSBR HBR PD VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
XPR0 XR PB HBR VDD sg13_lv_pmos w=8u l=4u ng=1 $ replica unit
XPRC0 RR PC XR VDD sg13_lv_pmos w=1u l=1u ng=1 $ four times the current density of xpibc0, so the units keep about 30 mv over vdsat at the slow corners
XTR RR PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTBB LBB PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XBT TB NB LBB VSS sg13_lv_nmos w=1.5u l=2u ng=1 $ tail, about 0.75 of a unit
XBA FO XIB TB VSS sg13_lv_nmos w=2u l=1u ng=1 $ weak inversion, 2 um2 of gate on xib
XBB FD XR TB VSS sg13_lv_nmos w=2u l=1u ng=1
XBFO FO PB HBR VDD sg13_lv_pmos w=4u l=1u ng=1 $ about 1.1 units, so a fold never starves when the pair is switched
XBFD FD PB HBR VDD sg13_lv_pmos w=4u l=1u ng=1
XBCO CIB PC FO VDD sg13_lv_pmos w=4u l=0.5u ng=1 $ as the unit cascodes
XBCD BD PC FD VDD sg13_lv_pmos w=4u l=0.5u ng=1
XBND BD BD LBB VSS sg13_lv_nmos w=1u l=2u ng=1 $ about 0.3 v of vgs, so cib can go down to 0.2 v
XBNO CIB BD LBB VSS sg13_lv_nmos w=1u l=2u ng=1
XKCIB CIB PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ cascode off in power-down
XCCIB CIB VDD cap_cmim w=11.5u l=11.5u $ 0.2 pf keeps cib still at the gate-loop crossover, where the xpibc0 gate-drain charge otherwise cost 4 degrees
XBT4 TB4 NB LBB VSS sg13_lv_nmos w=1.5u l=2u ng=1
XBA4 FO4 XIB4 TB4 VSS sg13_lv_nmos w=2u l=1u ng=1
XBB4 FD4 XR TB4 VSS sg13_lv_nmos w=2u l=1u ng=1
XBFO4 FO4 PB HBR VDD sg13_lv_pmos w=4u l=1u ng=1
XBFD4 FD4 PB HBR VDD sg13_lv_pmos w=4u l=1u ng=1
XBCO4 CIB4 PC FO4 VDD sg13_lv_pmos w=4u l=0.5u ng=1
XBCD4 BD4 PC FD4 VDD sg13_lv_pmos w=4u l=0.5u ng=1
XBND4 BD4 BD4 LBB VSS sg13_lv_nmos w=1u l=2u ng=1
XBNO4 CIB4 BD4 LBB VSS sg13_lv_nmos w=1u l=2u ng=1
XKCIB4 CIB4 PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XCCIB4 CIB4 VDD cap_cmim w=11.5u l=11.5u

* bias level detectors
* each compares a copy of the mirror unit current with long nmos sinks whose current follows mobility like
* the bias itself, so the trip points sit at a fixed share of the final current at every corner
XSRP HRP PD VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XPRP0 XRP PB HRP VDD sg13_lv_pmos w=8u l=4u ng=1
XPRP1 XRP PB HRP VDD sg13_lv_pmos w=8u l=4u ng=1
XPRP2 XRP PB HRP VDD sg13_lv_pmos w=8u l=4u ng=1
XPRPC0 RQ PC XRP VDD sg13_lv_pmos w=8u l=0.5u ng=1
XPRPC1 RQ PC XRP VDD sg13_lv_pmos w=8u l=0.5u ng=1
XPRPC2 RQ PC XRP VDD sg13_lv_pmos w=8u l=0.5u ng=1
XRW0 RQ PDB RW1 VSS sg13_lv_nmos w=0.15u l=20u ng=1 $ each pair sinks about half a unit current; gates on pdb, as 3 um2 at vdd leaks 26 nA at fast_hot
XRW1 RW1 PDB VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1
XRWS RQ RDYB RWT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ hysteresis: the second pair counts only until ready
XRW2 RWT PDB RW3 VSS sg13_lv_nmos w=0.15u l=20u ng=1
XRW3 RW3 PDB VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1
XCRQ RQ VSS cap_cmim w=5u l=5u
XRIP RQB RQ VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XRIN RQB RQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XRDP RDY RQB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRDN RDY RQB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRBP RDYB RDY VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XRBN RDYB RDY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* start-up: injects while the bias is under about a quarter of its final value
XSQ HQ PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPQ0 XQ PB HQ VDD sg13_lv_pmos w=8u l=4u ng=1
XPQ1 XQ PB HQ VDD sg13_lv_pmos w=8u l=4u ng=1
XPQC0 Q PC XQ VDD sg13_lv_pmos w=8u l=0.5u ng=1
XPQC1 Q PC XQ VDD sg13_lv_pmos w=8u l=0.5u ng=1
XQW0 Q PDB QW1 VSS sg13_lv_nmos w=0.15u l=20u ng=1
XQW1 QW1 PDB VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1
XSTP2 STM PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pd on the supply side, so stm sits at vdd while awake
XSTP1 ST Q STM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSTN1 ST Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSTN2 ST PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XINJ VDD ST VG VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ lifts vg
XINJC PC ST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ opens the cascodes during start-up
XKICK PB ST VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 $ 30 to 60 ua, slews the pb gate area in about 0.1 us

* power-down clamps
XKPB PB PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XKPC PC PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XKVG VG PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKOUT OUT PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKNB NB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKNC NC PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKRQ RQ PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ rq and q low while their sinks are off
XKQ Q PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* dc hint: the boosted cascode gates start near their working point, or the operating point
* at some gain codes falls back to a transient
.nodeset v(CIB)=0.5 v(CIB4)=0.5
.ends ibias_open

* shunt loop closed; ibias_open leaves it broken at the shunt gate for benches/loop_ibias.sp
.subckt ibias IB IB4 IBV IBC VTAP IOV PD RDY VDD VSS
XLOOP IB IB4 IBV IBC VTAP IOV PD RDY SH SH VDD VSS ibias_open
.ends ibias
