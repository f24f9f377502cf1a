tayvo model: conveyor follower and output mirror
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/board.inc
.param vc1 = @VC1@ ib4 = @IB4@ ibc = @IBC@

* m1 and m2 off with their gates at vss, so x carries the test current alone
vdd vdd 0 {vdd}
vpdi pdi 0 0
vpdib pdib 0 {vdd}
vg g 0 0
vgc gc 0 0.6
vin in 0 {vc1}
vs s 0 {vc1}
iib4 0 ib4 {ib4}
iibc ibc 0 {ibc}
vy y 0 0.03
xcore in g gc x x y s ib4 iout imon ibc vdd 0 pdi pdib core
isink x 0 0

* adc and monitor loads
vout iout ioutl 0
xadc ioutl 0 adc
xmon imon 0 monitor

.control
save v(x) v(y) i(vout)
set wr_singlescale
@SWEEPS@
.endc
.end
