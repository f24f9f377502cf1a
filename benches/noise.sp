tayvo input-referred current noise at 12 dB
.param code=3 trim=16 pdon=0 iinv=10u iamp=0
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
op
set wr_singlescale
wrdata noise_op.txt @n.xrig.xdut.xamp.xbias.xloop.xpibc0.nsg13_lv_pmos[ids]
alter iin acmag=1
noise v(iout) iin dec 20 10k 100meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
