tayvo wake-up from power-down at 12 dB, 10 uA input
.param code=3 trim=16 iinv=10u iamp=0
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice
.include $ROOT/spice/tayvo.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/pins.inc

vdd vdd 0 {vdd}
vss vss 0 0

* first release at 1 us, reference level read before the second power-down at 6 us, release at 8 us
vpdn pds 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 6u 0 6.002u {vdd} 8u {vdd} 8.002u 0)
xrig in g1s g0s t4s t3s t2s t1s t0s pds vrefs iout vdd vss rig

.control
save i(v.xrig.vout) v(in) v(pds)
tran 2n 12u
set wr_singlescale
wrdata wakeup.txt i(v.xrig.vout) v(in) v(pds)
.endc
.end
