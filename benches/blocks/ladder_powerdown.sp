ladder current in power-down
.include $ROOT/spice/ladder.spice
xdut vref vc1 vc2 vtap g1 g0 t4 t3 t2 t1 t0 pd vdd vss ladder
vvdd vdd 0 {vdd}
vvss vss 0 0
vref ref 0 {vref}
rref ref vref 100

cvc1 vc1 0 0.2p
cvc2 vc2 0 1p
cvtap vtap 0 0.1p

* pd asserted at 100 ns, pins held through 1 kohm
vpd spd 0 pulse(0 {vdd} 100n 1n 1n 10u 20u)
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

.option method=gear reltol=1e-4
.control
let hi = @vvdd[dc]
set iref_worst = 0
set idd_worst = 0

* every pin low, then every pin high
foreach level 0 1
  let x = $level * hi
  alter vg1 dc = $&x
  alter vg0 dc = $&x
  alter vt4 dc = $&x
  alter vt3 dc = $&x
  alter vt2 dc = $&x
  alter vt1 dc = $&x
  alter vt0 dc = $&x
  tran 2n 4u 0 10n
  let last = length(time) - 1
  let iref = -1e9 * i(vref)[last]
  let idd = -1e9 * i(vvdd)[last]
  echo "iref_pd_pins$level = $&iref"
  echo "idd_pd_pins$level = $&idd"
  if iref > $iref_worst
    set iref_worst = $&iref
  end
  if idd > $idd_worst
    set idd_worst = $&idd
  end
end
echo "iref_pd = $iref_worst"
echo "idd_pd = $idd_worst"
.endc
.end
