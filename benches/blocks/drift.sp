tayvo gain drift terms at the dc operating point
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

* operating points start from the woken amplifier (tools/nodesets.py)
.include $ROOT/benches/nodesets.inc

* replicas of m1 and m2 for their gds
* the core is simulated from its extraction, where devices are split by finger and renumbered.
* these kit devices of the schematic size copy the core's terminal voltages through unity vcvs,
* so they sit at its bias and load nothing. mm_ok=0 keeps them nominal, with no mismatch draw.
erm1d rm1d 0 in 0 1
erm1g rm1g 0 xrig.xdut.g 0 1
xrm1 rm1d rm1g vss vss sg13_lv_nmos w=3.5u l=0.6u ng=2 mm_ok=0
erm2d rm2d 0 xrig.xdut.x 0 1
erm2g rm2g 0 xrig.xdut.g 0 1
xrm2 rm2d rm2g vss vss sg13_lv_nmos w=3.5u l=0.6u ng=2 mm_ok=0

.control
save in v(xrig.xdut.g) v(xrig.xdut.x) v(xrig.xdut.s) v(xrig.xdut.xamp.vc1) v(xrig.xdut.xamp.vc2)
+ v(xrig.xdut.xamp.xcore.xsh_d3) v(xrig.xdut.xamp.xcore.xsh_b4) v(xrig.xdut.xamp.ib4) i(v.xrig.vout)
+ @n.xrm1.nsg13_lv_nmos[gds] @n.xrm2.nsg13_lv_nmos[gds]
+ @n.xrig.xdut.xamp.xbias.xloop.xpibc0.nsg13_lv_pmos[ids]

* two input levels around 10 uA at each code
dc iin 9.9u 10.1u 0.2u vcode 0 3 1
let vin = v(in)
let vc1 = v(xrig.xdut.xamp.vc1)
let vs = v(xrig.xdut.s)
let vx = v(xrig.xdut.x)
let vy = v(xrig.xdut.xamp.vc2)
let vg = v(xrig.xdut.g)
let gds1 = @n.xrm1.nsg13_lv_nmos[gds]
let gds2 = @n.xrm2.nsg13_lv_nmos[gds]
let d3 = v(xrig.xdut.xamp.xcore.xsh_d3)
let b4 = v(xrig.xdut.xamp.xcore.xsh_b4)

* m3 carries the whole ib output of ibias, whose output cascode is a pmos
let ib = abs(@n.xrig.xdut.xamp.xbias.xloop.xpibc0.nsg13_lv_pmos[ids])

* the m2 current steps are read at the adc, through the one-to-one iout mirror. its incremental
* ratio stayed within 1 % of one at every corner on the schematic, so rx reads within 1 %.
let i2 = i(v.xrig.vout)
let b4c = v(xrig.xdut.xamp.ib4)

let rx_worst = 0
let loop_worst = 1e9
let drain_worst = 0

* iin is the inner sweep: points 2k and 2k+1 are code k at 9.9 and 10.1 uA
let code = 0
while code < 4
  let low = 2*code
  let high = 2*code + 1
  let vc1drv_uv = (vs[low] + vs[high] - vc1[low] - vc1[high])*0.5e6
  let shifter_uv = (vin[low] + vin[high] - vs[low] - vs[high])*0.5e6
  let vc1path_uv = vc1drv_uv + shifter_uv
  let follower_uv = (vx[low] + vx[high] - vy[low] - vy[high])*0.5e6
  let rin_ohm = (vin[high] - vin[low])/0.2u
  let rx_ohm = -(vx[high] - vx[low])/(i2[high] - i2[low])
  let gate_loop_gain = (vg[high] - vg[low])/(vin[high] - vin[low])
  let gate_loop_pct = -100*rin_ohm*(gds1[low] + gds1[high])/2
  let rx_pct = -100*rx_ohm*(gds2[low] + gds2[high])/2
  let vc1path_pct = -100*vc1path_uv*1e-6/vc1[low]
  let follower_pct = 100*follower_uv*1e-6/vy[low]
  let drain_mismatch_mv = (d3[low] - b4[low])*1e3
  echo "vc1drv_uv_code$&code = $&vc1drv_uv"
  echo "shifter_uv_code$&code = $&shifter_uv"
  echo "vc1path_uv_code$&code = $&vc1path_uv"
  echo "follower_uv_code$&code = $&follower_uv"
  echo "rin_ohm_code$&code = $&rin_ohm"
  echo "rx_ohm_code$&code = $&rx_ohm"
  echo "gate_loop_gain_code$&code = $&gate_loop_gain"
  echo "vc1path_pct_code$&code = $&vc1path_pct"
  echo "follower_pct_code$&code = $&follower_pct"
  echo "gate_loop_pct_code$&code = $&gate_loop_pct"
  echo "rx_pct_code$&code = $&rx_pct"
  echo "m3_m4_drain_mv_code$&code = $&drain_mismatch_mv"
  let rx_worst = max(rx_worst, rx_ohm)
  let loop_worst = min(loop_worst, gate_loop_gain)
  let drain_worst = max(drain_worst, abs(drain_mismatch_mv))
  let code = code + 1
end
echo "rx_ohm = $&rx_worst"
echo "gate_loop_gain = $&loop_worst"
echo "m3_m4_drain_mv = $&drain_worst"
let ib_ua = ib[0]*1e6
echo "ib_ua = $&ib_ua"
let b4c_v = b4c[0]
let g_v = vg[0]
echo "ib_drain_v = $&g_v"
echo "ib4_drain_v = $&b4c_v"
.endc
.end
