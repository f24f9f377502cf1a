ota dc gain
.include $ROOT/spice/ota.spice
vdd vdd 0 {vdd}
vss vss 0 0
vpd pdi 0 0
vpdb pdib 0 {vdd}
* bias generator sink
ibias ib 0 10u
vcm inp 0 0.1
vdif inn inp 0
xdut inp inn out ib vdd vss pdi pdib ota
cl out 0 20f
.control
op
let idd = -i(vdd)*1e6
let vsup = v(vdd)
set vsup = "$&vsup"
echo "supply_ua = $&idd"
dc vdif -4m 4m 4u
let g = abs(deriv(v(out)))
meas dc vos find v(inn) when v(out)=0.55
let voff = (vos-0.1)*1e3
echo "offset_mv = $&voff"
meas dc vd1 find v(inn) when v(out)=0.3
meas dc vd2 find v(inn) when v(out)=0.55
meas dc vd3 find v(inn) when v(out)=0.8
meas dc g1 find g when v(out)=0.3
meas dc g2 find g when v(out)=0.55
meas dc g3 find g when v(out)=0.8
meas dc g4 find g when v(out)=0.4
meas dc g5 find g when v(out)=0.7
let gain_03 = 20*log10(g1)
let gain_055 = 20*log10(g2)
let gain_08 = 20*log10(g3)
let gain_04 = 20*log10(g4)
let gain_07 = 20*log10(g5)
echo "gain_db_out_0v30 = $&gain_03"
echo "gain_db_out_0v55 = $&gain_055"
echo "gain_db_out_0v80 = $&gain_08"
echo "gain_db_out_0v40 = $&gain_04"
echo "gain_db_out_0v70 = $&gain_07"

* power-down, taken from a transient
alter vpd dc = $vsup
alter vpdb dc = 0
alter ibias dc = 0
tran 10n 2u
meas tran ipd avg i(vdd) from=1.5u to=2u
meas tran vout_pd find v(out) at=2u
let pd_current_na = -ipd*1e9
echo "pd_current_na = $&pd_current_na"
.endc
.end
