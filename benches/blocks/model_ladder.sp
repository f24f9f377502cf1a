tayvo model: ladder taps at nominal trim
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vss vss 0 0
vrefs vrefs 0 {vref}
rref vrefs vref 100
vpd pd 0 0

* trim 16 sets t4 alone
vg1 g1 0 0
vg0 g0 0 0
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xladder vref vc1 vc2 vtap g1 g0 t4 t3 t2 t1 t0 pd vdd vss ladder

.control
op
let vc1 = v(vc1)
let vtap = v(vtap)
let vc2 = v(vc2)
echo "vc1 = $&vc1"
echo "vtap = $&vtap"
echo "vc2_code0 = $&vc2"
alter vg0 dc = $&vdd
op
let vc2 = v(vc2)
echo "vc2_code1 = $&vc2"
alter vg0 dc = 0
alter vg1 dc = $&vdd
op
let vc2 = v(vc2)
echo "vc2_code2 = $&vc2"
alter vg0 dc = $&vdd
op
let vc2 = v(vc2)
echo "vc2_code3 = $&vc2"
.endc
.end
