* vc1 level shifter
.subckt shifter IN GC S B4C VDD VSS PDI PDIB
* m3/m4 in moderate inversion (ic 0.5 to 1), large area for sigma(vgs3-vgs4) near 0.6 mV
XM3 D3 B4 IN VSS sg13_lv_nmos w=40u l=2u ng=4
XM4 B4 B4 S VSS sg13_lv_nmos w=40u l=2u ng=4

* cascodes
XM3C GC BO D3 VSS sg13_lv_nmos w=20u l=2u ng=2 ; long for little dibl, wide so bo stays below the booster pair
XM4C B4C B4C B4 VSS sg13_lv_nmos w=20u l=2u ng=2 ; as xm3c, puts ib4 near the drain voltage of ib

* booster: holds the m3 drain at the m4 drain. with gm3/gds3 near 30 every mV between the two
* drains moves vc1 by 30 uV, and the drain of the diode-connected cascode does not follow g.
XBS BS PDI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; cuts the branch in power-down, long devices have the lower threshold
XBT BT PDI BS VDD sg13_lv_pmos w=0.5u l=8u ng=1 ; 0.7 to 2.2 uA tail
XBA BA B4 BT VDD sg13_lv_pmos w=2.5u l=10u ng=1 ; narrow for a high vsg, so xbb stays saturated with bo near 0.7 V; 25 um2, its offset moves the m3 drain
XBB BO D3 BT VDD sg13_lv_pmos w=2.5u l=10u ng=1 ; matches xba
XBNA BA BA BAL VSS sg13_lv_nmos w=6u l=8u ng=1 ; scaled xm3c, so ba sits near bo and the pair sees equal vds
XBNB BO BA BBL VSS sg13_lv_nmos w=6u l=8u ng=1 ; matches xbna
XBLA BAL BAL VSS VSS sg13_lv_nmos w=6u l=4u ng=1 ; scaled xm4
XBLB BBL BAL VSS VSS sg13_lv_nmos w=6u l=4u ng=1 ; matches xbla
XCBO BO VSS cap_cmim w=15u l=15u ; 0.45 pF holds bo against the xm3c gate-drain charge, +1.2 MHz of bandwidth at slow_hot

* power-down: g to vdd so m1 sinks the photodiode current, cascode gates to vss
XMPG GC PDIB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNB B4C PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB4 B4 PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNBO BO PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; turns xm3c off with the booster

* input clamp: sinks the photodiode current while the supply is too low for m1
XDCL IN IN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 $ 0.30 to 0.42 v at 12 ua, under 60 na at 30 mv
.ends shifter
