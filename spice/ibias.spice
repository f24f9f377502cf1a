.subckt ibias IB IB4 IBV IBC VTAP PD RDY VDD VSS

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
XSB HB PD VDD VDD sg13_lv_pmos w=12u l=0.13u ng=1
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
XPBC0 PB PC XB VDD sg13_lv_pmos w=32u l=2u ng=4 $ weak inversion, low vdsat
XPBC1 PB PC XB VDD sg13_lv_pmos w=32u l=2u ng=4
XPBC2 PB PC XB VDD sg13_lv_pmos w=32u l=2u ng=4
XPBC3 PB PC XB VDD sg13_lv_pmos w=32u l=2u ng=4
XPBC4 PB PC XB VDD sg13_lv_pmos w=32u l=2u ng=4
XPBC5 PB PC XB VDD sg13_lv_pmos w=32u l=2u ng=4
XPBC6 PB PC XB VDD sg13_lv_pmos w=32u l=2u ng=4
XPBC7 PB PC XB VDD sg13_lv_pmos w=32u l=2u ng=4
XPBC8 PB PC XB VDD sg13_lv_pmos w=32u l=2u ng=4
XPBC9 PB PC XB VDD sg13_lv_pmos w=32u l=2u ng=4
XPBC10 PB PC XB VDD sg13_lv_pmos w=32u l=2u ng=4
XPBC11 PB PC XB VDD sg13_lv_pmos w=32u l=2u ng=4
XSA HA PD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XPA0 XA PB HA VDD sg13_lv_pmos w=8u l=4u ng=1
XPA1 XA PB HA VDD sg13_lv_pmos w=8u l=4u ng=1
XPA2 XA PB HA VDD sg13_lv_pmos w=8u l=4u ng=1
XPA3 XA PB HA VDD sg13_lv_pmos w=8u l=4u ng=1
XPAC0 VG PC XA VDD sg13_lv_pmos w=32u l=2u ng=4
XPAC1 VG PC XA VDD sg13_lv_pmos w=32u l=2u ng=4
XPAC2 VG PC XA VDD sg13_lv_pmos w=32u l=2u ng=4
XPAC3 VG PC XA VDD sg13_lv_pmos w=32u l=2u ng=4

* shunt loop holding s at vtap
XST HT PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPT0 TAIL PB HT VDD sg13_lv_pmos w=8u l=4u ng=1
XPT1 TAIL PB HT VDD sg13_lv_pmos w=8u l=4u ng=1
XPI1 OUT VTAP TAIL VDD sg13_lv_pmos w=16u l=4u ng=1
XPI2 OD S TAIL VDD sg13_lv_pmos w=16u l=4u ng=1
XNL1 OD OD VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XNL2 OUT OD VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XSH S OUT VSS VSS sg13_lv_nmos w=4u l=1u ng=1 $ sinks ia at 0.2 v drain
XCC OUT S cap_cmim w=20u l=20u

* cascode bias
XPCB PC PC VDD VDD sg13_lv_pmos w=3u l=2u ng=1 $ leaves about 0.15 v across the mirror units
XNCS PC VG HNCS VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 $ about 1 ua, pc is not critical
XSNCS HNCS PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSNCB HNCB PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPNCB0 XNCB PB HNCB VDD sg13_lv_pmos w=8u l=4u ng=1
XPNCBC0 NC PC XNCB VDD sg13_lv_pmos w=32u l=2u ng=4
XNCB NC NC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1

* nmos reference
XSNR HNR PD VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XPNR0 XNR PB HNR VDD sg13_lv_pmos w=8u l=4u ng=1
XPNR1 XNR PB HNR VDD sg13_lv_pmos w=8u l=4u ng=1
XPNR2 XNR PB HNR VDD sg13_lv_pmos w=8u l=4u ng=1
XPNRC0 NB PC XNR VDD sg13_lv_pmos w=32u l=2u ng=4
XPNRC1 NB PC XNR VDD sg13_lv_pmos w=32u l=2u ng=4
XPNRC2 NB PC XNR VDD sg13_lv_pmos w=32u l=2u ng=4
XNNRC0 NB NC YNR VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNNRC1 NB NC YNR VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNNRC2 NB NC YNR VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNNR0 YNR NB LNR VSS sg13_lv_nmos w=2u l=2u ng=1
XNNR1 YNR NB LNR VSS sg13_lv_nmos w=2u l=2u ng=1
XNNR2 YNR NB LNR VSS sg13_lv_nmos w=2u l=2u ng=1
XTNR LNR PDB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* outputs
XSIB HIB PD VDD VDD sg13_lv_pmos w=12u l=0.13u ng=1
XPIB0 XIB PB HIB VDD sg13_lv_pmos w=16u l=8u ng=2 $ same w/l as the core units, four times the area for matching
XPIB1 XIB PB HIB VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB2 XIB PB HIB VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB3 XIB PB HIB VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB4 XIB PB HIB VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB5 XIB PB HIB VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB6 XIB PB HIB VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB7 XIB PB HIB VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB8 XIB PB HIB VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB9 XIB PB HIB VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB10 XIB PB HIB VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB11 XIB PB HIB VDD sg13_lv_pmos w=16u l=8u ng=2
XPIBC0 IB PC XIB VDD sg13_lv_pmos w=24u l=0.5u ng=4 $ one short cascode keeps the drain capacitance on the output low
XSIB4 HIB4 PD VDD VDD sg13_lv_pmos w=12u l=0.13u ng=1
XPIB40 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB41 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB42 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB43 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB44 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB45 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB46 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB47 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB48 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB49 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB410 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB411 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=8u ng=2
XPIB4C0 IB4 PC XIB4 VDD sg13_lv_pmos w=24u l=0.5u ng=4 $ one short cascode keeps the drain capacitance on the output low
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

* ready detector
XSRP HRP PD VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XPRP0 XRP PB HRP VDD sg13_lv_pmos w=8u l=4u ng=1
XPRP1 XRP PB HRP VDD sg13_lv_pmos w=8u l=4u ng=1
XPRP2 XRP PB HRP VDD sg13_lv_pmos w=8u l=4u ng=1
XPRPC0 RQ PC XRP VDD sg13_lv_pmos w=32u l=2u ng=4
XPRPC1 RQ PC XRP VDD sg13_lv_pmos w=32u l=2u ng=4
XPRPC2 RQ PC XRP VDD sg13_lv_pmos w=32u l=2u ng=4
XRN0 RQ VG RN1 VSS sg13_lv_nmos w=0.35u l=0.5u ng=1 $ copy of the mb stack, about 0.75 of the pmos side once settled
XRN1 RN1 VG RN2 VSS sg13_lv_nmos w=0.35u l=0.5u ng=1
XRN2 RN2 VG RN3 VSS sg13_lv_nmos w=0.35u l=0.5u ng=1
XRN3 RN3 VG RN4 VSS sg13_lv_nmos w=0.35u l=0.5u ng=1
XRN4 RN4 VG RN5 VSS sg13_lv_nmos w=0.35u l=0.5u ng=1
XRN5 RN5 VG RN6 VSS sg13_lv_nmos w=0.35u l=0.5u ng=1
XRN6 RN6 VG LRN VSS sg13_lv_nmos w=0.35u l=0.5u ng=1
XTRN LRN PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCRQ RQ VSS cap_cmim w=5u l=5u
XRIP RQB RQ VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XRIN RQB RQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XQIP QB Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XQIN QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XRNP1 RM RQB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ ready needs start-up done as well
XRNP2 RDY QB RM VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRNN1 RDY RQB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRNN2 RDY QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* start-up
XSQ HQ PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPQ0 XQ PB HQ VDD sg13_lv_pmos w=8u l=4u ng=1
XPQ1 XQ PB HQ VDD sg13_lv_pmos w=8u l=4u ng=1
XPQC0 Q PC XQ VDD sg13_lv_pmos w=32u l=2u ng=4 $ cascoded like the outputs, so q waits for pc as well
XPQC1 Q PC XQ VDD sg13_lv_pmos w=32u l=2u ng=4
XQD1 Q ST QM VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ weaker than the q pull-up
XQD2 QM ST VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
XCQ Q VSS cap_cmim w=5u l=5u
XSTP1 STM Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSTP2 ST PD STM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSTN1 ST Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSTN2 ST PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XINJ VDD ST VG VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ lifts vg until q is charged
XINJC PC ST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ opens the cascodes during start-up

* power-down clamps
XKPB PB PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XKPC PC PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XKVG VG PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKOUT OUT PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKNB NB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKNC NC PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKQ Q PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKRQ RQ PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* dc hint: the start-up latch also has an unstarted dc solution, so operating points start from the started one
.nodeset v(Q)=1.2 v(RDY)=1.2
.ends
