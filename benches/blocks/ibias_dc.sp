ibias dc operating point
* ib per beta at tt, the reference of the tracking figure
.csparam ibeta_tt = 4.555
.csparam vtop = {vdd-0.2}

vdd vdd 0 {vdd}
vload vddl 0 {vdd}
vss vss 0 0
vref ref 0 {vref}
vpd pdsrc 0 0

* vtap ladder, 0.2 v from about 50 kohm
xra ref vtap vss rppd w=0.5u l=245u b=0
xrb vtap vss vss rppd w=0.5u l=163u b=0
rpd pdsrc pd 1k
xdut ib ib4 ibv ibc vtap iov pd rdy vdd vss ibias

* loads: gate node, m4 diode, two ota bias diodes
vmib ib g 0
xg g g vss vss sg13_lv_nmos w=1u l=4u ng=1
xcg g vss cparasitic c=50f
vmib4 ib4 b4 0
xb4 b4 b4 vss vss sg13_lv_nmos w=3.5u l=0.5u ng=2
vmibv ov ibv 0
xov ov ov vddl vddl sg13_lv_pmos w=4u l=1u ng=1
vmibc oc ibc 0
xoc oc oc vddl vddl sg13_lv_pmos w=4u l=1u ng=1

* second copy with ib forced, for output resistance
vdd2 vdd2 0 {vdd}
xra2 ref vtap2 vss rppd w=0.5u l=245u b=0
xrb2 vtap2 vss vss rppd w=0.5u l=163u b=0
xdut2 ib2 ib42 ibv2 ibc2 vtap2 iov2 pd rdy2 vdd2 vss ibias
vforce ib2 0 dc 0.7 ac 1
xb42 ib42 ib42 vss vss sg13_lv_nmos w=3.5u l=0.5u ng=2
xov2 ibv2 ibv2 vddl vddl sg13_lv_pmos w=4u l=1u ng=1
xoc2 ibc2 ibc2 vddl vddl sg13_lv_pmos w=4u l=1u ng=1

* m1-type device for the beta measure
vbg bg 0 0.6
vbd bd 0 0.03
xbeta bd bg vss vss sg13_lv_nmos w=3.5u l=0.5u ng=2

.control
op
let ib = i(vmib)*1e6
let ib4 = i(vmib4)*1e6
let ibv = i(vmibv)*1e6
let ibc = i(vmibc)*1e6
let match = (i(vmib) - i(vmib4))/i(vmib)*100
let idd = (-i(vdd) - i(vmib) - i(vmib4))*1e6
let vg = v(g)
let vb4 = v(b4)
let vt = v(vtap)
let vs = v(xdut.xloop.s)
let rdy = v(rdy)
echo "ib_ua = $&ib"
setplot const
let ibkeep = op1.ib
setplot op1
echo "ib4_ua = $&ib4"
echo "match_pct = $&match"
echo "ibv_ua = $&ibv"
echo "ibc_ua = $&ibc"
echo "idd_ua = $&idd"
echo "v_g = $&vg"
echo "v_b4 = $&vb4"
echo "v_tap = $&vt"
echo "v_s = $&vs"
echo "v_rdy = $&rdy"
let vq = v(xdut.xloop.q)
echo "v_start = $&vq"
let isink = @n.xdut.xloop.xqw0.nsg13_lv_nmos[ids]*1e6
let share_start = isink/(2*ib/12)
let share_ready = 4*share_start/3
echo "start_share = $&share_start"
echo "ready_share = $&share_ready"

* ib forced to 0.7 v
let ibf = i(vforce)*1e6
echo "ib_forced_ua = $&ibf"
ac lin 1 1 1
let rout = 1/abs(i(vforce))/1e6
echo "rout_mohm = $&rout"

* ib over the range of g
dc vforce 0.5 $&vtop 0.01
let ibs = i(vforce)
let gout = deriv(ibs)
let n = length(ibs) - 1
let ibtop = ibs[n]*1e6
let ib05 = ibs[0]*1e6
let routtop = -1/gout[n]/1e6
let xv = v(xdut2.xloop.xib)
let vds1 = v(vdd2)[n] - xv[n]
echo "ib_at_0p5_ua = $&ib05"
echo "ib_at_top_ua = $&ibtop"
let toperr = (ibtop/ib05 - 1)*100
echo "ib_top_error_pct = $&toperr"
echo "rout_top_mohm = $&routtop"
echo "vds_unit_top = $&vds1"

* fitted beta of an m1-type device at 30 mV drain
dc vbg 0.1 1.1 0.002
let itri = -i(vbd)
let gmt = deriv(itri)
let beta = vecmax(gmt)/0.03*1e3
echo "beta_ma = $&beta"
let ibb = ibkeep/beta
let track = ibb/ibeta_tt
echo "ib_per_beta = $&ibb"
echo "beta_track = $&track"
.endc
.end
