tayvo model: vc1 path into the m1 drain
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/board.inc
.param vc1 = @VC1@ vc2 = @VC2@ ib = @IB@ ib4 = @IB4@ ibv = @IBV@ ibc = @IBC@

* the core and the vc1 driver with their loops closed, biases and taps from sources
vdd vdd 0 {vdd}
vpdi pdi 0 0
vpdib pdib 0 {vdd}
vc1 vc1 0 {vc1}
vy y 0 {vc2}
iib 0 g {ib}
iib4 0 ib4 {ib4}
iibv ibv 0 {ibv}
iibc ibc 0 {ibc}
xcore in g g x x y s ib4 iout imon ibc vdd 0 pdi pdib core
xdriver vc1 s s ibv vdd 0 pdi pdib vc1drv

* photodiode
iin 0 in 10u
cpd in 0 200f

vout iout ioutl 0
xadc ioutl 0 adc
xmon imon 0 monitor

.nodeset v(g)=0.65 v(in)={vc1} v(s)={vc1} v(x)={vc2}

.control
save v(in) v(s) v(vc1) v(g)
set wr_singlescale
dc iin 9.9u 10.1u 0.2u
let driver = v(s) - v(vc1)
let shifter = v(in) - v(s)
let gate = v(g)
wrdata model_vc1.txt driver shifter gate
.endc
.end
