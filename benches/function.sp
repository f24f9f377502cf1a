tayvo gain at each code, transient with the photodiode model
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice
.include $ROOT/spice/tayvo.spice
.include $ROOT/benches/board.inc

vdd vdd 0 {vdd}
vss vss 0 0
vref vrefs 0 {vref}

* photodiode: 10 uA with 1 uA steps, 200 fF junction
iin 0 pdn pwl(0 9u 2u 9u 2.01u 11u 4u 11u 4.01u 9u 6u 9u 6.01u 11u 8u 11u 8.01u 9u 10u 9u 10.01u 11u 12u 11u 12.01u 9u 14u 9u 14.01u 11u 16u 11u)
vpd pdn in 0
cpd in 0 200f

* gain code 0 to 3, a code every 4 us, nominal trim 16
vg1 g1s 0 pwl(0 0 7.99u 0 8u {vdd})
vg0 g0s 0 pwl(0 0 3.99u 0 4u {vdd} 7.99u {vdd} 8u 0 11.99u 0 12u {vdd})
vt4 t4s 0 {vdd}

xrig in g1s g0s t4s 0 0 0 0 0 vrefs iout vdd vss rig

* operating points start from the woken amplifier (tools/nodesets.py)
.include $ROOT/benches/nodesets.inc

.option method=gear reltol=1e-4
.control
tran 5n 16u
set wr_singlescale
wrdata function.txt i(v.xrig.vout) i(vpd) v(g1s) v(g0s)
.endc
.end
