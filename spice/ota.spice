* folded-cascode ota, pmos input pair for inputs near vss

.subckt ota INP INN OUT IBIAS VDD VSS PDI PDIB

* power-down header, footer and clamps
XHD vddsw PDI VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ; 17 mV drop at the slow corners, 50 nA off at fast_hot
XFT vsssw PDIB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 ; 2 mV drop, shared by both sinks
XPO OUT PDI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; turns the driven gate off
XPG vgn PDI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum, clamp only
XPN vbn PDI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum, clamp only
XPB IBIAS PDIB vddsw vddsw sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, clamp only
XPL da PDIB vddsw vddsw sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, clamp only

* the clamps above pull to the switched rail, because a pull-up to vdd feeds the
* switched rail backwards through the load and bypasses the header

* reference diode, 10 uA
XMD IBIAS IBIAS vddsw vddsw sg13_lv_pmos w=20u l=2u ng=4 ; pin sits about 0.5 V below vdd

* tail, 16 uA
XMT tail IBIAS vddsw vddsw sg13_lv_pmos w=32u l=2u ng=8 ; 1.6 times the diode

* input pair
XIA fa INP tail VDD sg13_lv_pmos w=100u l=2u ng=10 ; 200 um2 for offset, wider loads x and halves the phase margin
XIB fb INN tail VDD sg13_lv_pmos w=100u l=2u ng=10 ; matches XIA

* degenerated sinks, 14 uA
XNA fa vgn sa VSS sg13_lv_nmos w=60u l=6.6u ng=6 ; 400 um2 for offset, w/l 9 keeps vdsat near 0.15 V
XNB fb vgn sb VSS sg13_lv_nmos w=60u l=6.6u ng=6 ; matches XNA
XRA sa vsssw VSS rppd w=4u l=66u b=0 ; 4.3 kohm, 60 mV drop, 264 um2 for offset
XRB sb vsssw VSS rppd w=4u l=66u b=0 ; matches XRA

* nmos cascodes, 6 uA
XCA da vbn fa VSS sg13_lv_nmos w=16u l=1u ng=2 ; weak inversion, small source cap for the fold pole
XCB OUT vbn fb VSS sg13_lv_nmos w=16u l=1u ng=2 ; matches XCA

* wide-swing pmos load
XLA ea da vddsw vddsw sg13_lv_pmos w=24u l=6u ng=2 ; 144 um2 for offset, w/l 4 leaves room for XKA
XLB eb da vddsw vddsw sg13_lv_pmos w=24u l=6u ng=2 ; matches XLA
XKA da vbp ea vddsw sg13_lv_pmos w=24u l=1u ng=2 ; weak inversion for a low vdsat
XKB OUT vbp eb vddsw sg13_lv_pmos w=24u l=1u ng=2 ; matches XKA

* sink bias, one fifth of a sink
XQG vgn IBIAS vddsw vddsw sg13_lv_pmos w=5.6u l=2u ng=1 ; 2.8 uA
XNG vgn vgn sg VSS sg13_lv_nmos w=12u l=6.6u ng=2 ; one fifth of XNA
XRG sg vsssw VSS rppd w=0.8u l=66u b=0 ; five times XRA

* nmos cascode bias, fold nodes near 0.22 V
XQN vbn IBIAS vddsw vddsw sg13_lv_pmos w=4u l=2u ng=1 ; 2 uA
XNN vbn vbn fr VSS sg13_lv_nmos w=5.3u l=1u ng=1 ; XCA at a third of its current
XRN fr vsssw VSS rppd w=0.5u l=214u b=0 ; 110 kohm sets the fold voltage

* pmos cascode bias, load drains 0.15 V below the rail
XRP vddsw ep VSS rppd w=0.5u l=104u b=0 ; 54 kohm at 2.8 uA
XKP vbp vbp ep vddsw sg13_lv_pmos w=11.2u l=1u ng=2 ; XKA at the same current density
XNP vbp vgn sp VSS sg13_lv_nmos w=12u l=6.6u ng=2 ; same as XNG
XRS sp vsssw VSS rppd w=0.8u l=66u b=0 ; same as XRG

* compensation
XCC OUT VSS cap_cmim w=12u l=12u ; about 0.2 pF sets the follower crossover below the fold and x poles

.ends
