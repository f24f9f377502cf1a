tayvo start-up after a supply ramp and after power-down release, 12 uA input
.param code=3 trim=16 iinv=12u iamp=0
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice
.include $ROOT/spice/tayvo.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/pins.inc

* supply ramps in 5 us, power-down from 15 to 18 us
vdd vdd 0 pwl(0 0 5u {vdd})
vss vss 0 0
vpdn pds 0 pwl(0 0 15u 0 15.002u {vdd} 18u {vdd} 18.002u 0)
xrig in g1s g0s t4s t3s t2s t1s t0s pds vrefs iout vdd vss rig

.control
* the run starts from an unpowered chip, not from an operating point at zero supply, which the
* solver finds only through its transient fallback at slow_cold
save v(in) v(pds) v(vdd) @n.xrig.xdut.xamp.xbias.xloop.xpibc0.nsg13_lv_pmos[ids]
tran 5n 24u uic
set wr_singlescale
wrdata startup.txt v(in) v(pds) v(vdd) @n.xrig.xdut.xamp.xbias.xloop.xpibc0.nsg13_lv_pmos[ids]
.endc
.end
