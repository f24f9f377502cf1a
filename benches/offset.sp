tayvo follower offset at each gain code
.param code=0 trim=16 pdon=0 iinv=10u iamp=0
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice
.include $ROOT/spice/tayvo.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/pins.inc

vdd vdd 0 {vdd}
vss vss 0 0
vpdn pds 0 {vdd*pdon}
xrig in g1s g0s t4s t3s t2s t1s t0s pds vrefs iout vdd vss rig

.nodeset v(xrig.xdut.xamp.xcore.xcc_gx)=0.5 v(xrig.xdut.x)=0.03
.control
save v(xrig.xdut.x) v(xrig.xdut.xamp.vc2) @n.xrig.xdut.xamp.xbias.xloop.xpibc0.nsg13_lv_pmos[ids]
dc vcode 0 3 1
set wr_singlescale
wrdata offset.txt v(xrig.xdut.x) v(xrig.xdut.xamp.vc2) @n.xrig.xdut.xamp.xbias.xloop.xpibc0.nsg13_lv_pmos[ids]
.endc
.end
