.subckt ibias IB IB4 IBV IBC VTAP PD RDY VDD VSS

* power-down inverter
XPDP PDB PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPDN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* square-law core
XMA VG VG S VSS sg13_lv_nmos w=0.7u l=0.5u ng=1 $ m1 length, moderate overdrive at ia
XMB PB VG VSS VSS sg13_lv_nmos w=0.4u l=0.5u ng=1 $ m1 length, narrow so overdrive is about 0.35 v
XSB HB PD VDD VDD sg13_lv_pmos w=24u l=0.13u ng=1
XPB0 XB PB HB VDD sg13_lv_pmos w=16u l=2u ng=2 $ one unit is 1 ua
XPB1 XB PB HB VDD sg13_lv_pmos w=16u l=2u ng=2
XPB2 XB PB HB VDD sg13_lv_pmos w=16u l=2u ng=2
XPB3 XB PB HB VDD sg13_lv_pmos w=16u l=2u ng=2
XPB4 XB PB HB VDD sg13_lv_pmos w=16u l=2u ng=2
XPB5 XB PB HB VDD sg13_lv_pmos w=16u l=2u ng=2
XPB6 XB PB HB VDD sg13_lv_pmos w=16u l=2u ng=2
XPB7 XB PB HB VDD sg13_lv_pmos w=16u l=2u ng=2
XPB8 XB PB HB VDD sg13_lv_pmos w=16u l=2u ng=2
XPB9 XB PB HB VDD sg13_lv_pmos w=16u l=2u ng=2
XPB10 XB PB HB VDD sg13_lv_pmos w=16u l=2u ng=2
XPB11 XB PB HB VDD sg13_lv_pmos w=16u l=2u ng=2
XPBC0 PB PC XB VDD sg13_lv_pmos w=16u l=1u ng=2 $ weak inversion, low vdsat
XPBC1 PB PC XB VDD sg13_lv_pmos w=16u l=1u ng=2
XPBC2 PB PC XB VDD sg13_lv_pmos w=16u l=1u ng=2
XPBC3 PB PC XB VDD sg13_lv_pmos w=16u l=1u ng=2
XPBC4 PB PC XB VDD sg13_lv_pmos w=16u l=1u ng=2
XPBC5 PB PC XB VDD sg13_lv_pmos w=16u l=1u ng=2
XPBC6 PB PC XB VDD sg13_lv_pmos w=16u l=1u ng=2
XPBC7 PB PC XB VDD sg13_lv_pmos w=16u l=1u ng=2
XPBC8 PB PC XB VDD sg13_lv_pmos w=16u l=1u ng=2
XPBC9 PB PC XB VDD sg13_lv_pmos w=16u l=1u ng=2
XPBC10 PB PC XB VDD sg13_lv_pmos w=16u l=1u ng=2
XPBC11 PB PC XB VDD sg13_lv_pmos w=16u l=1u ng=2
XSA HA PD VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
XPA0 XA PB HA VDD sg13_lv_pmos w=16u l=2u ng=2
XPA1 XA PB HA VDD sg13_lv_pmos w=16u l=2u ng=2
XPA2 XA PB HA VDD sg13_lv_pmos w=16u l=2u ng=2
XPAC0 VG PC XA VDD sg13_lv_pmos w=16u l=1u ng=2
XPAC1 VG PC XA VDD sg13_lv_pmos w=16u l=1u ng=2
XPAC2 VG PC XA VDD sg13_lv_pmos w=16u l=1u ng=2

* shunt loop holding s at vtap
XST HT PD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XPT0 TAIL PB HT VDD sg13_lv_pmos w=16u l=2u ng=2
XPT1 TAIL PB HT VDD sg13_lv_pmos w=16u l=2u ng=2
XPC OUT VTAP TAIL VDD sg13_lv_pmos w=8u l=2u ng=1
XPD OD S TAIL VDD sg13_lv_pmos w=8u l=2u ng=1
XNL1 OD OD VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XNL2 OUT OD VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XSH S OUT VSS VSS sg13_lv_nmos w=4u l=1u ng=1 $ sinks ia at 0.2 v drain
XCC OUT S cap_cmim w=20u l=20u

* cascode bias
XPCB PC PC VDD VDD sg13_lv_pmos w=2u l=2u ng=1 $ sets about 0.1 v across the mirror units
XNCS PC VG HNCS VSS sg13_lv_nmos w=0.15u l=1.5u ng=1
XSNCS HNCS PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSNCB HNCB PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPNCB0 XNCB PB HNCB VDD sg13_lv_pmos w=16u l=2u ng=2
XPNCBC0 NC PC XNCB VDD sg13_lv_pmos w=16u l=1u ng=2
XNCB NC NC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1

* nmos reference
XSNR HNR PD VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
XPNR0 XNR PB HNR VDD sg13_lv_pmos w=16u l=2u ng=2
XPNR1 XNR PB HNR VDD sg13_lv_pmos w=16u l=2u ng=2
XPNR2 XNR PB HNR VDD sg13_lv_pmos w=16u l=2u ng=2
XPNRC0 NB PC XNR VDD sg13_lv_pmos w=16u l=1u ng=2
XPNRC1 NB PC XNR VDD sg13_lv_pmos w=16u l=1u ng=2
XPNRC2 NB PC XNR VDD sg13_lv_pmos w=16u l=1u ng=2
XNNRC0 NB NC YNR VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNNRC1 NB NC YNR VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNNRC2 NB NC YNR VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNNR0 YNR NB LNR VSS sg13_lv_nmos w=2u l=2u ng=1
XNNR1 YNR NB LNR VSS sg13_lv_nmos w=2u l=2u ng=1
XNNR2 YNR NB LNR VSS sg13_lv_nmos w=2u l=2u ng=1
XSNR LNR PDB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1

* outputs
XSIB HIB PD VDD VDD sg13_lv_pmos w=24u l=0.13u ng=1
XPIB0 XIB PB HIB VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB1 XIB PB HIB VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB2 XIB PB HIB VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB3 XIB PB HIB VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB4 XIB PB HIB VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB5 XIB PB HIB VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB6 XIB PB HIB VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB7 XIB PB HIB VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB8 XIB PB HIB VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB9 XIB PB HIB VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB10 XIB PB HIB VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB11 XIB PB HIB VDD sg13_lv_pmos w=16u l=2u ng=2
XPIBC0 IB PC XIB VDD sg13_lv_pmos w=16u l=1u ng=2
XPIBC1 IB PC XIB VDD sg13_lv_pmos w=16u l=1u ng=2
XPIBC2 IB PC XIB VDD sg13_lv_pmos w=16u l=1u ng=2
XPIBC3 IB PC XIB VDD sg13_lv_pmos w=16u l=1u ng=2
XPIBC4 IB PC XIB VDD sg13_lv_pmos w=16u l=1u ng=2
XPIBC5 IB PC XIB VDD sg13_lv_pmos w=16u l=1u ng=2
XPIBC6 IB PC XIB VDD sg13_lv_pmos w=16u l=1u ng=2
XPIBC7 IB PC XIB VDD sg13_lv_pmos w=16u l=1u ng=2
XPIBC8 IB PC XIB VDD sg13_lv_pmos w=16u l=1u ng=2
XPIBC9 IB PC XIB VDD sg13_lv_pmos w=16u l=1u ng=2
XPIBC10 IB PC XIB VDD sg13_lv_pmos w=16u l=1u ng=2
XPIBC11 IB PC XIB VDD sg13_lv_pmos w=16u l=1u ng=2
XSIB4 HIB4 PD VDD VDD sg13_lv_pmos w=24u l=0.13u ng=1
XPIB40 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB41 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB42 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB43 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB44 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB45 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB46 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB47 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB48 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB49 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB410 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB411 XIB4 PB HIB4 VDD sg13_lv_pmos w=16u l=2u ng=2
XPIB4C0 IB4 PC XIB4 VDD sg13_lv_pmos w=16u l=1u ng=2
XPIB4C1 IB4 PC XIB4 VDD sg13_lv_pmos w=16u l=1u ng=2
XPIB4C2 IB4 PC XIB4 VDD sg13_lv_pmos w=16u l=1u ng=2
XPIB4C3 IB4 PC XIB4 VDD sg13_lv_pmos w=16u l=1u ng=2
XPIB4C4 IB4 PC XIB4 VDD sg13_lv_pmos w=16u l=1u ng=2
XPIB4C5 IB4 PC XIB4 VDD sg13_lv_pmos w=16u l=1u ng=2
XPIB4C6 IB4 PC XIB4 VDD sg13_lv_pmos w=16u l=1u ng=2
XPIB4C7 IB4 PC XIB4 VDD sg13_lv_pmos w=16u l=1u ng=2
XPIB4C8 IB4 PC XIB4 VDD sg13_lv_pmos w=16u l=1u ng=2
XPIB4C9 IB4 PC XIB4 VDD sg13_lv_pmos w=16u l=1u ng=2
XPIB4C10 IB4 PC XIB4 VDD sg13_lv_pmos w=16u l=1u ng=2
XPIB4C11 IB4 PC XIB4 VDD sg13_lv_pmos w=16u l=1u ng=2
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
XSIBV LIBV PDB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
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
XSIBC LIBC PDB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1

* ready detector
XSRP HRP PD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XPRP0 XRP PB HRP VDD sg13_lv_pmos w=16u l=2u ng=2
XPRP1 XRP PB HRP VDD sg13_lv_pmos w=16u l=2u ng=2
XPRPC0 RQ PC XRP VDD sg13_lv_pmos w=16u l=1u ng=2
XPRPC1 RQ PC XRP VDD sg13_lv_pmos w=16u l=1u ng=2
XNRNC0 RQ NC YRN VSS sg13_lv_nmos w=4u l=0.5u ng=1
XNRN0 YRN NB LRN VSS sg13_lv_nmos w=2u l=2u ng=1
XSRN LRN PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XRI1P RQB RQ VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XRI1N RQB RQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRI2P RDY RQB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRI2N RDY RQB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* start-up
XSQ HQ PD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XPQ0 Q PB HQ VDD sg13_lv_pmos w=16u l=2u ng=2
XPQ1 Q PB HQ VDD sg13_lv_pmos w=16u l=2u ng=2
XQD1 Q ST QM VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ weaker than the q pull-up
XQD2 QM ST VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
XCQ Q VSS cap_cmim w=5u l=5u
XSTP1 STM Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSTP2 ST PD STM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSTN1 ST Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSTN2 ST PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XINJ VDD ST VG VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ lifts vg until q is charged

* power-down clamps
XKPB PB PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XKPC PC PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XKVG VG PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKOUT OUT PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKNB NB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKNC NC PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKQ Q PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKRQ RQ PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
