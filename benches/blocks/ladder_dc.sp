ladder dc taps, ratio errors and tap resistance
.include $ROOT/spice/ladder.spice
xdut vref vc1 vc2 vtap g1 g0 t4 t3 t2 t1 t0 pd vdd vss ladder
vvdd vdd 0 {vdd}
vvss vss 0 0
vref ref 0 {vref}
rref ref vref 100

* pins through 1 kohm
vpd spd 0 0
rpd spd pd 1k
vg1 sg1 0 0
rg1 sg1 g1 1k
vg0 sg0 0 0
rg0 sg0 g0 1k
vt4 st4 0 0
rt4 st4 t4 1k
vt3 st3 0 0
rt3 st3 t3 1k
vt2 st2 0 0
rt2 st2 t2 1k
vt1 st1 0 0
rt1 st1 t1 1k
vt0 st0 0 0
rt0 st0 t0 1k

* probes for the tap resistance
ivc1 0 vc1 0
ivc2 0 vc2 0

.csparam gain0 = {ladder_gain0}
.csparam gain1 = {ladder_gain1}
.csparam gain2 = {ladder_gain2}
.csparam gain3 = {ladder_gain3}
.csparam trim0 = {ladder_trim0}

.control
let hi = @vvdd[dc]
let iprobe = 10e-9
let gains = vector(4)
let gains[0] = gain0
let gains[1] = gain1
let gains[2] = gain2
let gains[3] = gain3
set errmax = 0
set r1max = 0

* every gain code at trim codes 0, 16 and 31
foreach t 0 16 31
  set tsuffix = _t$t
  let rest = $t
  let b4 = floor(rest / 16)
  let rest = rest - 16 * b4
  let b3 = floor(rest / 8)
  let rest = rest - 8 * b3
  let b2 = floor(rest / 4)
  let rest = rest - 4 * b2
  let b1 = floor(rest / 2)
  let b0 = rest - 2 * b1
  let x = b4 * hi
  alter vt4 dc = $&x
  let x = b3 * hi
  alter vt3 dc = $&x
  let x = b2 * hi
  alter vt2 dc = $&x
  let x = b1 * hi
  alter vt1 dc = $&x
  let x = b0 * hi
  alter vt0 dc = $&x
  foreach g 0 1 2 3
    let c1 = floor($g / 2)
    let c0 = $g - 2 * c1
    let x = c1 * hi
    alter vg1 dc = $&x
    let x = c0 * hi
    alter vg0 dc = $&x
    op
    let vc1mv = 1e3 * v(vc1)
    let vc2mv = 1e3 * v(vc2)
    let err = 100 * ((vc2mv / vc1mv) / (gains[$g] / (trim0 + $t)) - 1)
    echo "vc2_g$g$tsuffix = $&vc2mv"
    echo "ratio_err_g$g$tsuffix = $&err"
    if abs(err) > $errmax
      let x = abs(err)
      set errmax = $&x
    end
    if $g = 0
      echo "vc1_t$t = $&vc1mv"
      let vtapmv = 1e3 * v(vtap)
      let istring = -1e6 * i(vref)
      if $t = 16
        let rswitch = -(v(xdut.ntop) - v(vtap)) / i(vref)
        echo "vtap = $&vtapmv"
        echo "istring = $&istring"
        echo "rswitch = $&rswitch"
      end
    end
  end
end
echo "ratio_err_max = $errmax"

* tap resistance of every gain code, trim code 16
alter vt4 dc = $&hi
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
foreach g 0 1 2 3
  let c1 = floor($g / 2)
  let c0 = $g - 2 * c1
  let x = c1 * hi
  alter vg1 dc = $&x
  let x = c0 * hi
  alter vg0 dc = $&x
  op
  let v0 = v(vc2)
  set v0 = $&v0
  alter ivc2 dc = $&iprobe
  op
  let r = 1e-3 * (v(vc2) - $v0) / iprobe
  alter ivc2 dc = 0
  echo "rout_vc2_g$g = $&r"
end

* tap resistance of every trim code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $code
  let b4 = floor(rest / 16)
  let rest = rest - 16 * b4
  let b3 = floor(rest / 8)
  let rest = rest - 8 * b3
  let b2 = floor(rest / 4)
  let rest = rest - 4 * b2
  let b1 = floor(rest / 2)
  let b0 = rest - 2 * b1
  let x = b4 * hi
  alter vt4 dc = $&x
  let x = b3 * hi
  alter vt3 dc = $&x
  let x = b2 * hi
  alter vt2 dc = $&x
  let x = b1 * hi
  alter vt1 dc = $&x
  let x = b0 * hi
  alter vt0 dc = $&x
  op
  let v0 = v(vc1)
  set v0 = $&v0
  alter ivc1 dc = $&iprobe
  op
  let r = 1e-3 * (v(vc1) - $v0) / iprobe
  alter ivc1 dc = 0
  if r > $r1max
    set r1max = $&r
  end
  if $code = 0 | $code = 16 | $code = 31
    echo "rout_vc1_t$code = $&r"
  end
end
echo "rout_vc1_max = $r1max"
.endc
.end
