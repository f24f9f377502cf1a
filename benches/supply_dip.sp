tayvo recovery from a supply dip to 0.5 V with power-down low, 12 dB, 10 uA input
.param code=3 trim=16 iinv=10u iamp=0
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice
.include $ROOT/spice/tayvo.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/pins.inc

* power-up in 0.2 us with pd high, woken at 0.5 us, dip from 2.5 us: 0.1 us fall, 1 us at 0.5 V,
* 0.1 us rise, back at 3.7 us
vdd vdd 0 pwl(0 0 0.2u {vdd} 2.5u {vdd} 2.6u 0.5 3.6u 0.5 3.7u {vdd})
vss vss 0 0
vpdn pds 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
xrig in g1s g0s t4s t3s t2s t1s t0s pds vrefs iout vdd vss rig

.control
save i(v.xrig.vout) v(vdd) v(xrig.xdut.xamp.rdy) @n.xrig.xdut.xamp.xbias.xloop.xpibc0.nsg13_lv_pmos[ids]
* the run starts from an unpowered chip, not from a power-down operating point, which the solver
* finds only through its transient fallback at some corners
tran 2n 7.7u uic
set wr_singlescale
let ib = abs(@n.xrig.xdut.xamp.xbias.xloop.xpibc0.nsg13_lv_pmos[ids])
let iout = i(v.xrig.vout)
wrdata supply_dip.txt ib iout v(xrig.xdut.xamp.rdy)

* levels before the dip
meas tran ib_level avg ib from=2u to=2.5u
meas tran iout_level avg iout from=2u to=2.5u
let ib_ua = ib_level*1e6
let iout_ua = iout_level*1e6
echo "ib_before_ua = $&ib_ua"
echo "iout_before_ua = $&iout_ua"

* lowest ib in the dip, and whether ready fell
meas tran ib_floor min ib from=2.6u to=3.7u
let ib_floor_ua = ib_floor*1e6
echo "ib_dip_ua = $&ib_floor_ua"
let rdy_share = v(xrig.xdut.xamp.rdy)/(v(vdd) + 1m)
meas tran rdy_floor min rdy_share from=2.5u to=3.7u
echo "rdy_dip_share = $&rdy_floor"

* recovery from the end of the rise, within 1 % of the level before the dip
let ib_error = abs(ib/ib_level - 1)
let iout_error = abs(iout/iout_level - 1)
meas tran ib_worst max ib_error from=3.7u to=7.7u
meas tran iout_worst max iout_error from=3.7u to=7.7u
meas tran ib_end max ib_error from=7.2u to=7.7u
meas tran iout_end max iout_error from=7.2u to=7.7u
let ib_recover = 0
let iout_recover = 0
if ib_worst ge 0.01
  meas tran ib_last when ib_error=0.01 cross=last from=3.7u to=7.7u
  let ib_recover = (ib_last - 3.7u)*1e6
end
if iout_worst ge 0.01
  meas tran iout_last when iout_error=0.01 cross=last from=3.7u to=7.7u
  let iout_recover = (iout_last - 3.7u)*1e6
end

* still outside the band at the end: the whole window is all that can be said
if ib_end ge 0.01
  let ib_recover = 4
end
if iout_end ge 0.01
  let iout_recover = 4
end
let recover = ib_recover
if iout_recover gt recover
  let recover = iout_recover
end
echo "ib_recover_us = $&ib_recover"
echo "iout_recover_us = $&iout_recover"
echo "recover_us = $&recover"
.endc
.end
