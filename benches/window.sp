tayvo operating point at the overdrive-window extremes, 12 dB, and the 0 dB low end
.param code=3 trim=31 pdon=0 iinv=8u iamp=0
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

* replicas of m2 and of the follower output cascodes
* the core is simulated from its extraction, where devices are split by finger and renumbered.
* these kit devices of the schematic sizes copy the core's terminal voltages through unity vcvs,
* so they sit at its bias and load nothing. mm_ok=0 keeps them nominal, with no mismatch draw.
erm2d rm2d 0 xrig.xdut.x 0 1
erm2g rm2g 0 xrig.xdut.g 0 1
xrm2 rm2d rm2g vss vss sg13_lv_nmos w=3.5u l=0.6u ng=2 mm_ok=0

erkbd rkbd 0 xrig.xdut.xamp.xcore.xcc_gx 0 1
erkbg rkbg 0 xrig.xdut.xamp.xcore.xcc_xa_vbp 0 1
erkbs rkbs 0 xrig.xdut.xamp.xcore.xcc_xa_eb 0 1
erkbb rkbb 0 xrig.xdut.xamp.xcore.xcc_xa_vddsw 0 1
xrkb rkbd rkbg rkbs rkbb sg13_lv_pmos w=96u l=1u ng=8 mm_ok=0

ercbd rcbd 0 xrig.xdut.xamp.xcore.xcc_gx 0 1
ercbg rcbg 0 xrig.xdut.xamp.xcore.xcc_xa_gb 0 1
ercbs rcbs 0 xrig.xdut.xamp.xcore.xcc_xa_fb 0 1
xrcb rcbd rcbg rcbs vss sg13_lv_nmos w=16u l=0.5u ng=2 mm_ok=0

* dc hint: without it the extracted core fell back to a transient operating point at 12 uA,
* tap 109 and slow_hot
.nodeset v(xrig.xdut.xamp.xcore.xcc_gx)=0.55

.control
* margins count the cascode next to each ota output, from its vds to its vdsat. the follower
* gain is taken in place from a small step of the input current, which moves no bias. a step
* of the reference would move every bias through the ladder tap of ibias.

* low overdrive: 8 uA and tap 140
op
let g_v = v(xrig.xdut.g)
let mx_gate = v(xrig.xdut.xamp.xcore.xcc_gx)
let shunt_gate = v(xrig.xdut.xamp.xdrv.out)
let m2_margin = (@n.xrm2.nsg13_lv_nmos[vdss] - @n.xrm2.nsg13_lv_nmos[vds])*1e3
let headroom = (v(vdd) - 0.2 - g_v)*1e3
let ib = abs(@n.xrig.xdut.xamp.xbias.xloop.xpibc0.nsg13_lv_pmos[ids])*1e6
let follower_top = (abs(@n.xrkb.nsg13_lv_pmos[vds]) - abs(@n.xrkb.nsg13_lv_pmos[vdss]))*1e3
let follower_bottom = (@n.xrcb.nsg13_lv_nmos[vds] - @n.xrcb.nsg13_lv_nmos[vdss])*1e3
let driver_top = (abs(@n.xrig.xdut.xamp.xdrv.xa.xkb.nsg13_lv_pmos[vds]) - abs(@n.xrig.xdut.xamp.xdrv.xa.xkb.nsg13_lv_pmos[vdss]))*1e3
let driver_bottom = (@n.xrig.xdut.xamp.xdrv.xa.xcb.nsg13_lv_nmos[vds] - @n.xrig.xdut.xamp.xdrv.xa.xcb.nsg13_lv_nmos[vdss])*1e3
let margin = min(min(follower_top, driver_top), min(follower_bottom, driver_bottom))
echo "mx_gate_low_v = $&mx_gate"
echo "shunt_gate_low_v = $&shunt_gate"
echo "follower_top_low_mv = $&follower_top"
echo "follower_bottom_low_mv = $&follower_bottom"
echo "driver_top_low_mv = $&driver_top"
echo "driver_bottom_low_mv = $&driver_bottom"
echo "ib_low_ua = $&ib"
echo "m2_margin_mv = $&m2_margin"
set margin_low = "$&margin"

alter iin acmag=1
ac lin 1 1k 1k
let follower_gain = db(v(xrig.xdut.xamp.xcore.xcc_gx)/(v(xrig.xdut.xamp.vc2) - v(xrig.xdut.x)))
echo "follower_gain_low_db = $&follower_gain"
set gain_low = "$&follower_gain"
alter iin acmag=0

* high overdrive: 12 uA and tap 109
alterparam iinv=12u
alterparam trim=0
reset
op
let g_v = v(xrig.xdut.g)
let mx_gate = v(xrig.xdut.xamp.xcore.xcc_gx)
let shunt_gate = v(xrig.xdut.xamp.xdrv.out)
let m2_margin = (@n.xrm2.nsg13_lv_nmos[vdss] - @n.xrm2.nsg13_lv_nmos[vds])*1e3
let headroom = (v(vdd) - 0.2 - g_v)*1e3
let ib = abs(@n.xrig.xdut.xamp.xbias.xloop.xpibc0.nsg13_lv_pmos[ids])*1e6
let follower_top = (abs(@n.xrkb.nsg13_lv_pmos[vds]) - abs(@n.xrkb.nsg13_lv_pmos[vdss]))*1e3
let follower_bottom = (@n.xrcb.nsg13_lv_nmos[vds] - @n.xrcb.nsg13_lv_nmos[vdss])*1e3
let driver_top = (abs(@n.xrig.xdut.xamp.xdrv.xa.xkb.nsg13_lv_pmos[vds]) - abs(@n.xrig.xdut.xamp.xdrv.xa.xkb.nsg13_lv_pmos[vdss]))*1e3
let driver_bottom = (@n.xrig.xdut.xamp.xdrv.xa.xcb.nsg13_lv_nmos[vds] - @n.xrig.xdut.xamp.xdrv.xa.xcb.nsg13_lv_nmos[vdss])*1e3
let margin = min(min(follower_top, driver_top), min(follower_bottom, driver_bottom))
echo "mx_gate_high_v = $&mx_gate"
echo "shunt_gate_high_v = $&shunt_gate"
echo "follower_top_high_mv = $&follower_top"
echo "follower_bottom_high_mv = $&follower_bottom"
echo "driver_top_high_mv = $&driver_top"
echo "driver_bottom_high_mv = $&driver_bottom"
echo "ib_high_ua = $&ib"
echo "g_headroom_mv = $&headroom"
set margin_high = "$&margin"

alter iin acmag=1
ac lin 1 1k 1k
let follower_gain = db(v(xrig.xdut.xamp.xcore.xcc_gx)/(v(xrig.xdut.xamp.vc2) - v(xrig.xdut.x)))
echo "follower_gain_high_db = $&follower_gain"
set gain_high = "$&follower_gain"
alter iin acmag=0

* 0 dB at low overdrive: 8 uA and tap 140 put the least current in Mx, so its gate sits lowest
* and the follower output cascode nearest its saturation edge
alterparam iinv=8u
alterparam trim=31
alterparam code=0
reset
op
let mx_gate = v(xrig.xdut.xamp.xcore.xcc_gx)
let follower_bottom = (@n.xrcb.nsg13_lv_nmos[vds] - @n.xrcb.nsg13_lv_nmos[vdss])*1e3
echo "mx_gate_zero_v = $&mx_gate"
echo "follower_bottom_zero_mv = $&follower_bottom"

alter iin acmag=1
ac lin 1 1k 1k
let follower_gain = db(v(xrig.xdut.xamp.xcore.xcc_gx)/(v(xrig.xdut.xamp.vc2) - v(xrig.xdut.x)))
echo "follower_gain_zero_db = $&follower_gain"
alter iin acmag=0

let ota_margin_mv = min($margin_low, $margin_high)
let follower_gain_db = min($gain_low, $gain_high)
echo "ota_margin_mv = $&ota_margin_mv"
echo "follower_gain_db = $&follower_gain_db"
.endc
.end
