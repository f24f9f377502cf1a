shifter booster: drain match and step response with the gate loop closed
.include $ROOT/spice/shifter.spice
.include $ROOT/spice/mirror.spice
vdd vdd 0 {vdd}
vss vss 0 0
vpd pdi 0 0
vpdb pdib 0 {vdd}

* ideal ib and ib4, s and the m2 drain held at vc1, photodiode with a 1 uA step
ib vdd g 12u
ib4 vdd b4c 12u
vs s 0 30m
vx x 0 30m
iin 0 in pwl(0 10u 1u 10u 1.002u 11u)
cin in 0 200f
xmir in x g vss mirror
xdut in g s b4c vdd vss pdi pdib shifter

.control
op
let drain_mv = (v(xdut.d3) - v(xdut.b4))*1e3
let shift_uv = (v(in) - v(s))*1e6
let bo_v = v(xdut.bo)
let tail_ua = @n.xdut.xbt.nsg13_lv_pmos[ids]*1e6
echo "drain_mv = $&drain_mv"
echo "shift_uv = $&shift_uv"
echo "bo_v = $&bo_v"
echo "tail_ua = $&tail_ua"

* the step moves g by about 1/gm1, the cascode source by gds/gm of that, and the booster
* pulls it back: the error must settle without ringing
tran 0.5n 3u
let error = (v(xdut.d3) - v(xdut.b4))*1e3
meas tran error_before find error at=0.99u
meas tran error_final find error at=2.99u
meas tran error_peak max error from=1u to=2.99u
meas tran error_dip min error from=1u to=2.99u
let excursion = error_peak - error_final
let overshoot = error_final - error_dip
if abs(excursion) < abs(overshoot)
  let excursion = error_final - error_dip
  let overshoot = error_peak - error_final
end
let overshoot_pct = 100*overshoot/excursion
let settle = error_final + 0.1*(excursion)
meas tran settle_time when error=settle cross=last from=1u to=2.99u
let settle_ns = (settle_time - 1u)*1e9
echo "error_step_mv = $&excursion"
echo "error_overshoot_pct = $&overshoot_pct"
echo "error_settle_ns = $&settle_ns"
.endc
.end
