ladder wake-up after power-down release
.include $ROOT/spice/ladder.spice
xdut vref vc1 vc2 vtap g1 g0 t4 t3 t2 t1 t0 pd vdd vss ladder
vvdd vdd 0 {vdd}
vvss vss 0 0
vref ref 0 {vref}
rref ref vref 100

* loads: shunt driver input, follower input to x, bias generator input
cvc1 vc1 0 0.2p
cvc2 vc2 0 1p
cvtap vtap 0 0.1p

* pins through 1 kohm, pd released at 200 ns
vpd spd 0 pulse({vdd} 0 200n 1n 1n 10u 20u)
rpd spd pd 1k
vg1 sg1 0 0
rg1 sg1 g1 1k
vg0 sg0 0 0
rg0 sg0 g0 1k
vt4 st4 0 {vdd}
rt4 st4 t4 1k
vt3 st3 0 0
rt3 st3 t3 1k
vt2 st2 0 0
rt2 st2 t2 1k
vt1 st1 0 0
rt1 st1 t1 1k
vt0 st0 0 0
rt0 st0 t0 1k

.option method=gear reltol=1e-4
.control
let hi = @vvdd[dc]
let release = 200.5e-9
set worst = 0
foreach g 0 1 2 3
  let c1 = floor($g / 2)
  let c0 = $g - 2 * c1
  let x = c1 * hi
  alter vg1 dc = $&x
  let x = c0 * hi
  alter vg0 dc = $&x
  tran 1n 3u 0 2n
  let last = length(time) - 1
  let e1 = abs(v(vc1) / v(vc1)[last] - 1)
  let e2 = abs(v(vc2) / v(vc2)[last] - 1)
  let t1 = 1e6 * (vecmax(time * (e1 gt 1e-3)) - release)
  let t2 = 1e6 * (vecmax(time * (e2 gt 1e-3)) - release)
  echo "settle_vc1_g$g = $&t1"
  echo "settle_vc2_g$g = $&t2"
  if t2 > $worst
    set worst = $&t2
  end
  if t1 > $worst
    set worst = $&t1
  end
end
echo "settle_max = $worst"
.endc
.end
