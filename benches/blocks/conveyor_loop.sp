conveyor follower loop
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

* loop break between x and xs, voltage and current injected in turn
vi x xs dc 0 ac 0
ii 0 xs dc 0 ac 0
xdut y x xs iout imon ibc vdd vss pdi pdib conveyor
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
let vgate_mx = v(xdut.gx)
echo "vgate_mx = $&vgate_mx"
alter vi ac = 1
alter ii ac = 0
ac dec 40 10k 2g
let axs = v(xs)
let ax = v(x)
let ai = i(vi)
set p1 = "$curplot"
alter vi ac = 0
alter ii ac = 1
ac dec 40 10k 2g
let bxs = v(xs)
let bx = v(x)
let bi = i(vi)
* solve the return side for its gain and impedance, the xs side being passive
let d = {$p1}.axs*bi - bxs*{$p1}.ai
let gf = (bx*{$p1}.ai - {$p1}.ax*bi)/d
let zr = (bxs*{$p1}.ax - {$p1}.axs*bx)/d
let zf = {$p1}.axs/{$p1}.ai
let t = gf*zf/(zf + zr)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let tdb = db(t)
meas ac ugf when tmag=1 fall=1
meas ac phu find tph when tmag=1 fall=1
meas ac t0 find tdb at=1e4
let pm_deg = 180 + phu
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&t0"
.endc
.end
