conveyor dc
.include $ROOT/spice/ota.spice
.include $ROOT/spice/conveyor.spice
.param ktap=0.238 rlad=20k itgt=70u
.param ra={rlad/ktap} rb={rlad/(1-ktap)}
vdd vdd 0 {vdd}
* wanted m2 current, read back by the control block
vpar par 0 {itgt}
vss vss 0 0
vpd pdi 0 0
vpdb pdib 0 {vdd}
ibc ibc 0 10u

* ladder tap
vref top 0 0.5
xra top y vss rppd w=1u l={ra/260*1u} b=0
xrb y vss vss rppd w=1u l={rb/260*1u} b=0
xcy y vss cap_cmim w=73u l=73u

* m2 with a stiff gate, and the test current
xm2 x g s2 vss sg13_lv_nmos w=3.5u l=0.5u ng=2
vm2 s2 0 0
vg g 0 0.7
itest 0 x dc 0 ac 1

xdut y x x iout imon ibc vdd vss pdi pdib conveyor
vout iout io 0
xrl io vss vss rppd w=1u l={2000/260*1u} b=0
xcl io vss cap_cmim w=26u l=26u
vmon imon im 0
xrm im vss vss rppd w=1u l={2000/260*1u} b=0

.control
* set the m2 gate for the wanted current
op
let tmp = i(vm2)
set i0 = "$&tmp"
set g0 = 0.7
set gn = 0.75
alter vg dc = 0.75
repeat 8
  op
  let tmp = i(vm2)
  set i1 = "$&tmp"
  let tmp = $gn + (v(par) - $i1)*($gn - $g0)/($i1 - $i0 + 1e-15)
  set g0 = "$gn"
  set i0 = "$i1"
  set gn = "$&tmp"
  alter vg dc = $gn
end
op
let vsup = v(vdd)
set vsup = "$&vsup"
let imx = i(vm2)
let i_m2_ua = imx*1e6
let offset_mv = (v(x) - v(y))*1e3
let iout_err_pct = (i(vout)/imx - 1)*100
let imon_err_pct = (4*i(vmon)/imx - 1)*100
let vgate_mx = v(xdut.gx)
let idd_ua = -i(vdd)*1e6
let bias_ua = idd_ua - (imx + i(vout) + i(vmon))*1e6
let vg_m2 = v(g)
echo "i_m2_ua = $&i_m2_ua"
echo "vg_m2 = $&vg_m2"
echo "offset_mv = $&offset_mv"
echo "iout_err_pct = $&iout_err_pct"
echo "imon_err_pct = $&imon_err_pct"
echo "vgate_mx = $&vgate_mx"
echo "idd_ua = $&idd_ua"
echo "bias_ua = $&bias_ua"
ac dec 20 1k 1g
let rx = mag(v(x))
meas ac rx_ohm find rx at=1e3
let tio = mag(i(vout))
meas ac tio0 find tio at=1e3
let tio3 = tio0/sqrt(2)
meas ac bw_iout when tio=tio3 fall=1
let bw_iout_mhz = bw_iout/1e6
echo "bw_iout_mhz = $&bw_iout_mhz"

* power-down, taken from a transient
alter vpd dc = $vsup
alter vpdb dc = 0
alter ibc dc = 0
tran 10n 2u
meas tran ipd avg i(vdd) from=1.5u to=2u
let pd_current_na = -ipd*1e9
echo "pd_current_na = $&pd_current_na"
.endc
.end
