tayvo ibias shunt loop holding the reference source at vtap, broken at the shunt gate
.csparam vhalf = {vdd/2}
.include $ROOT/spice/ibias.spice
.include $ROOT/benches/board.inc

vdd vdd 0 {vdd}
vss vss 0 0
vref vrefs 0 {vref}
vpd pd 0 0
vhigh high 0 {vdd}

* the ladder gives vtap, code 3 and nominal trim
xpin high high high vss vss vss vss pd vrefs g1 g0 t4 t3 t2 t1 t0 pdin vref pinres
xlad vref vc1 vc2 vtap g1 g0 t4 t3 t2 t1 t0 pdin vdd vss ladder

* the dc path is closed through a large inductor and the test signal enters through a large capacitor
xdut ib ib4 ibv ibc vtap iov pdin rdy out shg vdd vss ibias_open
lbreak out shg 1g
cinject shg inject 1
vinject inject 0 dc 0 ac 1

* loads as in the amplifier: gate node, m4 diode stack, two ota bias diodes
xg ib ib vss vss sg13_lv_nmos w=1u l=4u ng=1
xcg ib vss cparasitic c=50f
xb4 ib4 ib4 vss vss sg13_lv_nmos w=3.5u l=0.5u ng=2
xov ibv ibv vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xoc ibc ibc vdd vdd sg13_lv_pmos w=4u l=1u ng=1

.control
save v(out) v(shg) v(vtap) v(xdut.s) v(rdy) @n.xdut.xpibc0.nsg13_lv_pmos[ids]
op
let ib = abs(@n.xdut.xpibc0.nsg13_lv_pmos[ids])*1e6
let hold = (v(xdut.s) - v(vtap))*1e3
let ready = v(rdy)/vhalf/2
echo "ib_ua = $&ib"
echo "s_error_mv = $&hold"
echo "rdy_share = $&ready"

* the core's own self-bias makes s a negative resistance once the shunt gate is held, so the open
* loop has one right-half-plane pole and the return ratio starts near 180 degrees; the loop is stable
* with one counterclockwise turn about -1, and its margins are read where the curve meets the unit
* circle and where it last crosses the negative real axis below the crossover
ac dec 40 1k 1g
let loop = -v(out)/v(shg)
let gain = abs(loop)
let angle = cph(loop)*180/pi
let axis = imag(loop)
let side = real(loop)
let lf_db = 20*log10(gain[0])
echo "loop_gain_db = $&lf_db"

meas ac ugf when gain=1 fall=1
meas ac crossing find angle at=ugf
let pm = 180 + crossing - 360*floor((crossing + 180)/360)
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"

* margin against a loss of gain: the negative real axis at dc, or its last crossing below the crossover
let gm = lf_db
meas ac axis_low min axis from=1k to=ugf
meas ac axis_high max axis from=1k to=ugf
if (axis_low lt 0) & (axis_high gt 0)
  meas ac f_axis when axis=0 cross=last from=1k to=ugf
  meas ac axis_gain find gain at=f_axis
  meas ac axis_real find side at=f_axis
  if axis_real lt 0
    let gm_axis = 20*log10(axis_gain)
    if gm_axis lt gm
      let gm = gm_axis
    end
  end
end
echo "gm_db = $&gm"
.endc
.end
