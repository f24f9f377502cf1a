tayvo model: m1 and m2 in triode
.include @HEADER@
.include @NETLIST@
.param vc1 = @VC1@ ib4 = @IB4@ ibc = @IBC@

* the core stays powered, because powered down at -10 C its floating nodes stop every dc point.
* m3 feeds in from the gc source, whose current is taken off the in current; y at vss keeps mx off.
vdd vdd 0 {vdd}
vpdi pdi 0 0
vpdib pdib 0 {vdd}
vg g 0 0.6
vd d 0 {vc1}
vm1 d in 0
vm2 d x 0
vgc gc 0 0.6
vs s 0 {vc1}
iib4 0 ib4 {ib4}
iibc ibc 0 {ibc}
vy y 0 0
xcore in g gc x x y s ib4 iout imon ibc vdd 0 pdi pdib core
vout iout 0 0
vmon imon 0 0

.control
save i(vm1) i(vm2) i(vgc)
set wr_singlescale

* gate level of the working point: m1 at the target current
dc vg 0.2 1.1 0.02
let i1 = i(vm1) - i(vgc)
meas dc vg_work when i1=@TARGET@
let low = vg_work - 0.04
let high = vg_work + 0.04
echo "vg_work = $&vg_work"

* both devices over the gate window and the drain levels of every code
dc vg $&low $&high 0.005 vd 0.02 0.14 0.01
let i1 = i(vm1) - i(vgc)
let i2 = i(vm2)
wrdata model_mirror.txt i1 i2

* what in and x carry with the gates off: the input clamp and leakage
alter vg dc = 0
dc vd 0.02 0.14 0.01
let i1 = i(vm1) - i(vgc)
let i2 = i(vm2)
wrdata model_mirror_off.txt i1 i2
.endc
.end
