ibias output boosters in place: loop margins and unit drain levels, 12 dB, 10 uA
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

* test current into the replica level that both boosters compare against
iref 0 xrig.xdut.xamp.xbias.xloop.xr dc 0 ac 1

.control
save all
op
let ref_v = v(xrig.xdut.xamp.xbias.xloop.xr)
let unit_mv = (v(vdd) - ref_v)*1e3
let hold_mv = (v(xrig.xdut.xamp.xbias.xloop.xib) - ref_v)*1e3
let hold4_mv = (v(xrig.xdut.xamp.xbias.xloop.xib4) - ref_v)*1e3
let cascode_mv = (abs(@n.xrig.xdut.xamp.xbias.xloop.xpibc0.nsg13_lv_pmos[vds]) - abs(@n.xrig.xdut.xamp.xbias.xloop.xpibc0.nsg13_lv_pmos[vdss]))*1e3
let unit_margin_mv = (abs(@n.xrig.xdut.xamp.xbias.xloop.xpib0.nsg13_lv_pmos[vds]) - abs(@n.xrig.xdut.xamp.xbias.xloop.xpib0.nsg13_lv_pmos[vdss]))*1e3
let ib_ua = abs(@n.xrig.xdut.xamp.xbias.xloop.xpibc0.nsg13_lv_pmos[ids])*1e6
let gate_v = v(xrig.xdut.xamp.xbias.xloop.cib)
let gate4_v = v(xrig.xdut.xamp.xbias.xloop.cib4)
echo "unit_vds_mv = $&unit_mv"
echo "unit_margin_mv = $&unit_margin_mv"
echo "cascode_margin_mv = $&cascode_mv"
echo "ib_hold_mv = $&hold_mv"
echo "ib4_hold_mv = $&hold4_mv"
echo "ib_gate_v = $&gate_v"
echo "ib4_gate_v = $&gate4_v"
echo "ib_ua = $&ib_ua"

* each booster amplifies its unit drain less xr, and xr moves only with the test current, so a
* swing on xr acts as a series source at the booster input: with h the ratio of the unit drain
* to xr, the loop gain is h/(1 - h)
ac dec 40 1k 2g
let ref = v(xrig.xdut.xamp.xbias.xloop.xr)

* ib booster
let drain = v(xrig.xdut.xamp.xbias.xloop.xib)
let loop = drain/(ref - drain)
let gain = abs(loop)
let angle = cph(loop)*180/pi
let dc_db = 20*log10(gain[0])
let dc_angle = angle[0]
echo "ib_dc_gain_db = $&dc_db"
echo "ib_dc_angle_deg = $&dc_angle"
let ugf = -1
meas ac ugf when gain=1 fall=1
if ugf gt 0
  meas ac crossing find angle at=ugf
  let pm = 180 + crossing - 360*floor((crossing + 180)/360)
  let ugf_mhz = ugf/1e6
  echo "ib_pm_deg = $&pm"
  echo "ib_ugf_mhz = $&ugf_mhz"
  set ib_pm = "$&pm"
end

* ib4 booster
let drain = v(xrig.xdut.xamp.xbias.xloop.xib4)
let loop = drain/(ref - drain)
let gain = abs(loop)
let angle = cph(loop)*180/pi
let dc_db = 20*log10(gain[0])
let dc_angle = angle[0]
echo "ib4_dc_gain_db = $&dc_db"
echo "ib4_dc_angle_deg = $&dc_angle"
let ugf = -1
meas ac ugf when gain=1 fall=1
if ugf gt 0
  meas ac crossing find angle at=ugf
  let pm = 180 + crossing - 360*floor((crossing + 180)/360)
  let ugf_mhz = ugf/1e6
  echo "ib4_pm_deg = $&pm"
  echo "ib4_ugf_mhz = $&ugf_mhz"
  set ib4_pm = "$&pm"
end

* a loop whose crossover was not found prints no margin, so the row fails
if $?ib_pm & $?ib4_pm
  let pm_deg = min($ib_pm, $ib4_pm)
  echo "pm_deg = $&pm_deg"
end
.endc
.end
