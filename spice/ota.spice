* folded-cascode ota, pmos input pair for inputs near vss

.subckt ota INP INN OUT IBIAS VDD VSS PDI PDIB

* power-down switches
XHD vddsw PDI VDD VDD sg13_lv_pmos w=32u l=0.3u ng=8 ; 9 mV drop at the slow corners, leaves room for the load stack; l 0.3 um for power-down leakage
XFT vsssw PDIB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 ; 2 mV drop, shared by the sinks and the boosters
XPO OUT PDI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; turns the driven gate off

* bias nodes keep their charge through power-down: header and footer cut every branch,
* so no gate needs a clamp and the wake does not recharge them

* reference diode, 10 uA
XMD IBIAS IBIAS vddsw vddsw sg13_lv_pmos w=20u l=2u ng=4 ; pin sits about 0.5 V below vdd

* tail, 16 uA
XMT tail IBIAS vddsw vddsw sg13_lv_pmos w=32u l=2u ng=8 ; 1.6 times the diode

* input pair
XIA fa INP tail VDD sg13_lv_pmos w=150u l=1u ng=20 ; 150 um2 for offset; 200 um2 left 9 dB of follower gain margin at fast_cold, l above 1 um costs 15 deg
XIB fb INN tail VDD sg13_lv_pmos w=150u l=1u ng=20 ; matches XIA

* degenerated sinks, 14 uA
XNA fa vgn sa VSS sg13_lv_nmos w=180u l=6.2u ng=10 ; 1116 um2 for offset, w/l 29 keeps vdsat low; w sets the fold node capacitance
XNB fb vgn sb VSS sg13_lv_nmos w=180u l=6.2u ng=10 ; matches XNA
XRA sa vsssw VSS rppd w=4u l=40u b=0 ; 2.6 kohm, 36 mV drop halves the sink offset
XRB sb vsssw VSS rppd w=4u l=40u b=0 ; matches XRA

* boosted nmos cascodes, 6 uA
XCA da ga fa VSS sg13_lv_nmos w=16u l=0.5u ng=2 ; short, the booster supplies the gain and the fold pole stays high
XCB OUT gb fb VSS sg13_lv_nmos w=16u l=0.5u ng=2 ; matches XCA

* cascode boosters: each holds its fold node at its own vgs, which follows the nmos
* threshold over the corners as the mx gate does, and multiplies the cascode gain by about 20
XBA ga fa vsssw VSS sg13_lv_nmos w=4u l=2u ng=1 ; 8 um2, its offset reaches the input through the sink gds
XBB gb fb vsssw VSS sg13_lv_nmos w=4u l=2u ng=1 ; matches XBA
XPA ga IBIAS vddsw vddsw sg13_lv_pmos w=4u l=2u ng=1 ; 2 uA
XPB gb IBIAS vddsw vddsw sg13_lv_pmos w=4u l=2u ng=1 ; matches XPA
XDA ga vsssw cap_cmim w=6u l=6u ; booster crossover 27 to 53 MHz, above the follower's, with 67 deg or more
XDB gb vsssw cap_cmim w=6u l=6u ; matches XDA

* wide-swing pmos load
XLA ea da vddsw vddsw sg13_lv_pmos w=68u l=4.25u ng=4 ; 289 um2 for offset, w/l 16 for a low vdsat; the mirror pole it lowers costs bandwidth, not margin
XLB eb da vddsw vddsw sg13_lv_pmos w=68u l=4.25u ng=4 ; matches XLA
XKA da vbp ea vddsw sg13_lv_pmos w=96u l=1u ng=8 ; wide for a low vdsat, sets the top of the output range at 1.08 V
XKB OUT vbp eb vddsw sg13_lv_pmos w=96u l=1u ng=8 ; matches XKA

* sink bias, two fifths of a sink
XQG vgn IBIAS vddsw vddsw sg13_lv_pmos w=11.2u l=2u ng=2 ; 5.6 uA, so vgn and its 2.8 times larger sink gates recover from a supply dip in time
XNG vgn vgn sg VSS sg13_lv_nmos w=72u l=6.2u ng=4 ; two fifths of XNA
XRG sg vsssw VSS rppd w=1.6u l=40u b=0 ; 2.5 times XRA

* pmos cascode bias, load drains 0.15 V below the rail
XRP vddsw ep VSS rppd w=0.5u l=94u b=0 ; 50 kohm at 2.8 uA as drawn (the ends of its bars add 2 %), load drains 0.14 V below the rail
XKP vbp vbp ep vddsw sg13_lv_pmos w=44.8u l=1u ng=8 ; XKA at the same current density
XNP vbp vgn sp VSS sg13_lv_nmos w=36u l=6.2u ng=2 ; one fifth of XNA, 2.8 uA
XRS sp vsssw VSS rppd w=0.8u l=40u b=0 ; five times XRA

* compensation
XCC OUT oc cap_cmim w=15u l=15u ; about 0.34 pF, follower crossover 8 MHz at slow_hot and 21 to 35 MHz at fast_cold
XRZ oc VSS VSS rppd w=1u l=16u b=0 ; 4 kohm, its zero near 100 MHz takes back the mirror and input-pair lag

.ends
