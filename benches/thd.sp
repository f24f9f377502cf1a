tayvo distortion, 2 uA peak at 100 kHz on 10 uA, 12 dB
.param code=3 trim=16 pdon=0 iinv=10u iamp=2u
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice
.include $ROOT/spice/tayvo.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/pins.inc

vdd vdd 0 {vdd}
vss vss 0 0
vpdn pds 0 {vdd*pdon}
xrig in g1s g0s t4s t3s t2s t1s t0s pds vrefs iout vdd vss rig

* operating points start from the woken amplifier (tools/nodesets.py)
.include $ROOT/benches/nodesets.inc

.control
tran 10n 30u
set wr_singlescale
wrdata thd.txt i(v.xrig.vout)
.endc
.end
