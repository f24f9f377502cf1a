tayvo current in power-down
.param code=3 trim=16 pdon=1 iinv=10u iamp=0
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice
.include $ROOT/spice/tayvo.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/pins.inc

* power-up in 0.5 us with pd high, current read over the last microsecond
vdd vdd 0 pwl(0 0 0.5u {vdd})
vss vss 0 0
vpdn pds 0 {vdd*pdon}
xrig in g1s g0s t4s t3s t2s t1s t0s pds vrefs iout vdd vss rig

.control
* the run starts from an unpowered chip, not from a power-down operating point, which the solver
* finds only through its transient fallback at some corners
save i(vdd) i(vref)
tran 10n 5u uic
set wr_singlescale
wrdata powerdown.txt i(vdd) i(vref)
.endc
.end
