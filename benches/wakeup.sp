tayvo wake-up from power-down at 12 dB, 10 uA input
.param code=3 trim=16 iinv=10u iamp=0
.csparam vhalf = {vdd/2}
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice
.include $ROOT/spice/tayvo.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/pins.inc

* power-up in 0.5 us with pd high, first release at 1 us, reference level read before the second
* power-down at 6 us, release at 8 us
vdd vdd 0 pwl(0 0 0.5u {vdd})
vss vss 0 0
vpdn pds 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 6u 0 6.002u {vdd} 8u {vdd} 8.002u 0)
xrig in g1s g0s t4s t3s t2s t1s t0s pds vrefs iout vdd vss rig

.control
* the run starts from an unpowered chip, not from a power-down operating point, which the solver
* finds only through its transient fallback at some corners
save i(v.xrig.vout) v(in) v(pds) v(xrig.xdut.s) v(xrig.xdut.xamp.rdy)
tran 2n 12u uic
set wr_singlescale
wrdata wakeup.txt i(v.xrig.vout) v(in) v(pds)
wrdata wakeup_trace.txt v(in) v(xrig.xdut.s) i(v.xrig.vout)

* ready edges of each wake
let high = v(xrig.xdut.xamp.rdy) gt vhalf
let last = length(high) - 1
let rise = high[1,last] gt high[0,last-1]
let stamp = time[1,last]
let cold = (stamp gt 1u) * (stamp lt 6u)
let warm = stamp gt 8u
let rises_cold = mean(rise*cold)*last
let rises_warm = mean(rise*warm)*last
echo "rdy_rises = $&rises_warm"
echo "rdy_rises_cold = $&rises_cold"

* settling of the first wake after power-up, against the level before the second power-down
let iout = i(v.xrig.vout)
meas tran iout_level avg iout from=5.5u to=6u
let error = abs(iout/iout_level - 1)
meas tran cold_end when error=0.01 cross=last from=1.002u to=6u
meas tran end_error find error at=6u
let settle_cold = (cold_end - 1.002u)*1e6
* still outside the band at 6 us: the whole window is all that can be said
if end_error ge 0.01
  let settle_cold = 4.998
end
echo "settle_cold_us = $&settle_cold"
.endc
.end
