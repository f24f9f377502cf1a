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

.control
set wr_singlescale
set sep = "_"
set ext = ".txt"
foreach c 0 1 2 3
  alterparam code=$c
  reset
  op
  wrdata offset$sep$c$ext v(xrig.xdut.x) v(xrig.xdut.xamp.vc2) @n.xrig.xdut.xamp.xcore.xsh.xm3.nsg13_lv_nmos[ids]
end
.endc
.end
