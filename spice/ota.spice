* folded-cascode ota, pmos input pair for inputs near vss

.subckt ota INP INN OUT IBIAS VDD VSS PDI PDIB

* power-down header and footer
XHD vddsw PDI VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
XFT vsssw PDIB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
XPO OUT PDI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPG vgn PDI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* reference diode, 10 uA
XMD IBIAS IBIAS vddsw vddsw sg13_lv_pmos w=20u l=2u ng=4

* tail, 20 uA
XMT tail IBIAS vddsw vddsw sg13_lv_pmos w=40u l=2u ng=8

* input pair, well tied to the tail to halve the gate load seen by the inputs
XIA fa INP tail tail sg13_lv_pmos w=200u l=2u ng=20
XIB fb INN tail tail sg13_lv_pmos w=200u l=2u ng=20

* degenerated sinks, 13 uA
XNA fa vgn sa VSS sg13_lv_nmos w=120u l=12u ng=12
XNB fb vgn sb VSS sg13_lv_nmos w=120u l=12u ng=12
XRA sa vsssw VSS rppd w=4u l=94.6u b=0
XRB sb vsssw VSS rppd w=4u l=94.6u b=0

* nmos cascodes
XCA da vbn fa VSS sg13_lv_nmos w=32u l=2u ng=4
XCB OUT vbn fb VSS sg13_lv_nmos w=32u l=2u ng=4

* wide-swing pmos load
XLA ea da vddsw vddsw sg13_lv_pmos w=48u l=3u ng=4
XLB eb da vddsw vddsw sg13_lv_pmos w=48u l=3u ng=4
XKA da vbp ea vddsw sg13_lv_pmos w=24u l=1u ng=2
XKB OUT vbp eb vddsw sg13_lv_pmos w=24u l=1u ng=2

* sink bias, one fifth of a sink
XQG vgn IBIAS vddsw vddsw sg13_lv_pmos w=5.2u l=2u ng=1
XNG vgn vgn sg VSS sg13_lv_nmos w=24u l=12u ng=2
XRG sg vsssw VSS rppd w=0.8u l=94.6u b=0

* nmos cascode bias, fold nodes near 0.2 V
XQN vbn IBIAS vddsw vddsw sg13_lv_pmos w=4u l=2u ng=1
XNN vbn vbn fr VSS sg13_lv_nmos w=21.3u l=2u ng=2
XRN fr vsssw VSS rppd w=0.5u l=185u b=0

* pmos cascode bias, load drains 0.15 V below the rail
XRP vddsw ep VSS rppd w=0.5u l=89.7u b=0
XKP vbp vbp ep vddsw sg13_lv_pmos w=20.8u l=1u ng=2
XNP vbp vgn sp VSS sg13_lv_nmos w=24u l=12u ng=2
XRS sp vsssw VSS rppd w=0.8u l=94.6u b=0

.ends
