tayvo operating point at the overdrive-window extremes, 12 dB
.param code=3 trim=31 iinv=8u iamp=0
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice
.include $ROOT/spice/tayvo.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/pins.inc

vdd vdd 0 {vdd}
vss vss 0 0
vpdn pds 0 0
xrig in g1s g0s t4s t3s t2s t1s t0s pds vrefs iout vdd vss rig

* point 0, low overdrive: 8 uA and tap 140; point 1, high overdrive: 12 uA and tap 109
.control
set wr_singlescale
set sep = "_"
set ext = ".txt"
foreach point 0 1
  if $point = 1
    alterparam iinv=12u
    alterparam trim=0
    reset
  end
  op
  wrdata window$sep$point$ext v(vdd) v(xrig.xdut.g) @n.xrig.xdut.xamp.xcore.xmir.xm2.nsg13_lv_nmos[vdss] @n.xrig.xdut.xamp.xcore.xmir.xm2.nsg13_lv_nmos[vds] v(xrig.xdut.xamp.xcore.xcc.gx) @n.xrig.xdut.xamp.xcore.xsh.xm3.nsg13_lv_nmos[ids]
end
.endc
.end
