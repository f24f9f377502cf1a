tayvo model: noise contributions at 12 dB
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/amp.spice
.include @ROOT@/spice/tayvo.spice
.include @ROOT@/benches/board.inc
.param code=3 trim=16 pdon=0 iinv=10u iamp=0
.include @ROOT@/benches/pins.inc
@NODESET@

vdd vdd 0 {vdd}
vss vss 0 0
vpdn pds 0 {vdd*pdon}
xrig in g1s g0s t4s t3s t2s t1s t0s pds vrefs iout vdd vss rig

.control
@ANALYSIS@
.endc
.end
