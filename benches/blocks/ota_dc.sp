ota dc gain and sink margin at 30 mV input over the output range
.include $ROOT/spice/ota.spice
vdd vdd 0 {vdd}
vss vss 0 0
vpd pdi 0 0
vpdb pdib 0 {vdd}
ibias ib 0 10u
vinp inp 0 dc 30m ac 1

* inn follows out less a set shift through a buffer, so out sees no load; the 1 F cap
* holds inn still at 1 Hz, so the ac ratio is the open-loop gain
ebuf fbn 0 out 0 1
rfb fbn fbx 1k
vsh fbx inn dc 0.52
cfb inn 0 1
xdut inp inn out ib vdd vss pdi pdib ota
cl out 0 20f

.control
* output from 0.2 V to 0.95 V in 25 mV steps
let points = 31
let levels = vector(points)*0.025 + 0.2
let gains = vector(points)
let margins = vector(points)
let offsets = vector(points)
let k = 0
while k < points
  let shift = levels[k] - 30m
  alter vsh dc = shift
  ac lin 1 1 1
  let gains[k] = db(v(out)/(v(inp) - v(inn)))
  op
  let margins[k] = (@n.xdut.xnb.nsg13_lv_nmos[vds] - @n.xdut.xnb.nsg13_lv_nmos[vdss])*1e3
  let offsets[k] = (v(inn) - v(inp))*1e3
  let k = k + 1
end

* output range: the levels around 0.55 V with 66 dB or more
let low = 0
let high = 0
let k = 14
while k >= 0
  if gains[k] < 66
    break
  end
  let low = levels[k]
  let k = k - 1
end
let k = 14
while k < points
  if gains[k] < 66
    break
  end
  let high = levels[k]
  let k = k + 1
end
let range_low_v = low
let range_high_v = high
echo "range_low_v = $&range_low_v"
echo "range_high_v = $&range_high_v"

let k = 4
while k < 26
  let level = levels[k]*1000
  let gain = gains[k]
  let margin = margins[k]
  echo "gain_db_out_$&level = $&gain"
  echo "sink_margin_mv_out_$&level = $&margin"
  let k = k + 4
end

* lowest gain and sink margin from 0.4 V to 0.7 V, where both otas sit in place at every
* corner but the 0 dB low end at fast_hot, which the window bench covers
let gain_db = gains[8]
let sink_margin_mv = margins[8]
let offset_mv = abs(offsets[8])
let k = 9
while k <= 20
  let gain_db = min(gain_db, gains[k])
  let sink_margin_mv = min(sink_margin_mv, margins[k])
  let offset_mv = max(offset_mv, abs(offsets[k]))
  let k = k + 1
end
echo "gain_db = $&gain_db"
echo "sink_margin_mv = $&sink_margin_mv"
echo "offset_mv = $&offset_mv"

* supply and bias at the middle of the range
alter vsh dc = 0.52
op
let idd = -i(vdd)*1e6
let vsup = v(vdd)
set vsup = "$&vsup"
echo "supply_ua = $&idd"
let bias_ua = @ibias[current]*1e6
echo "bias_ua = $&bias_ua"

* power-down, taken from a transient
alter vpd dc = $vsup
alter vpdb dc = 0
alter ibias dc = 0
tran 10n 2u
meas tran ipd avg i(vdd) from=1.5u to=2u
let pd_current_na = -ipd*1e9
echo "pd_current_na = $&pd_current_na"
.endc
.end
