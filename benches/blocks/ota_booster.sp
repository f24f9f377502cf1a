ota cascode boosters: return ratio of each booster loop at 30 mV and 119 mV input
.include $ROOT/spice/ota.spice
vdd vdd 0 {vdd}
vss vss 0 0
vpd pdi 0 0
vpdb pdib 0 {vdd}
ibias ib 0 10u
vinp inp 0 dc 30m

* output held in its range as in the ota_dc bench, the 1 F cap opens the servo above 1 Hz
ebuf fbn 0 out 0 1
rfb fbn fbx 1k
vsh fbx inn dc 0.52
cfb inn 0 1
xdut inp inn out ib vdd vss pdi pdib ota

* wiring of the extracted core, 15 to 35 % above its values, the largest couplings between
* these nets, and the mx gate on out
xwfa xdut.fa vss cparasitic c=80f
xwfb xdut.fb vss cparasitic c=80f
xwga xdut.ga vss cparasitic c=35f
xwgb xdut.gb vss cparasitic c=35f
xwda xdut.da vss cparasitic c=85f
xwout out vss cparasitic c=60f
xwfaga xdut.fa xdut.ga cparasitic c=4f
xwgagb xdut.ga xdut.gb cparasitic c=3f
xwdagb xdut.da xdut.gb cparasitic c=3f
xwdafb xdut.da xdut.fb cparasitic c=4f
xwoutfb out xdut.fb cparasitic c=5f
xwfafb xdut.fa xdut.fb cparasitic c=2f
cl out 0 40f

* return ratio of the booster transconductance: gc* cancels the small-signal current of
* xba (xbb) through a copy of its vgs with the dc removed, gi* puts it back driven by vtest,
* so the dc point stays and -v(fa)/v(vtest) is the loop gain; both gains are 0 until set.
* a tian break at ga in a copy of the ota reads 2 to 3 degrees less, from the xba overlap
* and the fa-ga wiring, which this return ratio counts outside the loop
vtest test 0 dc 0 ac 1
eva fca 0 xdut.fa xdut.vsssw 1
cva fca fcb 1
rva fcb 0 1
gca xdut.ga xdut.vsssw fcb 0 0
gia xdut.ga xdut.vsssw test 0 0
evb fcc 0 xdut.fb xdut.vsssw 1
cvb fcc fcd 1
rvb fcd 0 1
gcb xdut.gb xdut.vsssw fcd 0 0
gib xdut.gb xdut.vsssw test 0 0

.control
set sep = "_out"
* declared before the first analysis, so they live in the const plot and survive each ac
let inputs = vector(2)
let inputs[0] = 0.03
let inputs[1] = 0.119
let outputs = vector(3)
let outputs[0] = 0.4
let outputs[1] = 0.55
let outputs[2] = 0.7
let k = 0
let m = 0
let side = 0
let gma = 0
let gmb = 0
let input_mv = 0
let output_mv = 0
let pm_deg = 1000
let gm_db = 1000
let ugf_mhz = 0
let level = 0
let shift = 0

while k < 2
  let m = 0
  while m < 3
    let level = inputs[k]
    let shift = outputs[m] - inputs[k]
    alter vinp dc = level
    alter vsh dc = shift
    let input_mv = inputs[k]*1000
    let output_mv = outputs[m]*1000
    op
    let gma = @n.xdut.xba.nsg13_lv_nmos[gm]
    let gmb = @n.xdut.xbb.nsg13_lv_nmos[gm]
    let booster_ua = @n.xdut.xpa.nsg13_lv_pmos[ids]*1e6
    let out_v = v(out)
    set case = in$&input_mv$sep$&output_mv
    echo "booster_ua_$case = $&booster_ua"
    echo "out_v_$case = $&out_v"

    let side = 0
    while side < 2
      if side = 0
        set name = a_$case
        alter gca gain = -$&gma
        alter gia gain = $&gma
      else
        set name = b_$case
        alter gcb gain = -$&gmb
        alter gib gain = $&gmb
      end
      ac dec 40 10k 20g
      if side = 0
        let loop = -(v(xdut.fa) - v(xdut.vsssw))/v(test)
      else
        let loop = -(v(xdut.fb) - v(xdut.vsssw))/v(test)
      end
      alter gca gain = 0
      alter gia gain = 0
      alter gcb gain = 0
      alter gib gain = 0

      let gain = abs(loop)
      let angle = cph(loop)*180/pi
      let dc_db = 20*log10(gain[0])
      echo "dc_gain_db_$name = $&dc_db"

      * a loop with no crossover has no margin to report, so it fails
      let ugf = -1
      meas ac ugf when gain=1 fall=1
      if ugf > 0
        meas ac crossing find angle at=ugf
        let pm = 180 + crossing
        let crossover_mhz = ugf/1e6
      else
        let pm = -1000
        let crossover_mhz = 0
      end
      echo "pm_deg_$name = $&pm"
      echo "ugf_mhz_$name = $&crossover_mhz"
      let pm_deg = min(pm_deg, pm)
      let ugf_mhz = max(ugf_mhz, crossover_mhz)

      * with no -180 crossing below 20 GHz the gain at the top of the sweep stands in
      let f180 = -1
      meas ac f180 when angle=-180 fall=1
      if f180 > 0
        meas ac gain180 find gain at=f180
        let margin = -20*log10(gain180)
      else
        let margin = -20*log10(gain[length(gain) - 1])
      end
      echo "gm_db_$name = $&margin"
      let gm_db = min(gm_db, margin)
      let side = side + 1
    end
    let m = m + 1
  end
  let k = k + 1
end
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
