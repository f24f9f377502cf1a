ibias dc operating point
.csparam ibeta_tt = 5.65

vdd vdd 0 {vdd}
vload vddl 0 {vdd}
vss vss 0 0
vref ref 0 {vref}
vpd pdsrc 0 0

* vtap ladder, 0.2 v from about 50 kohm
xra ref vtap vss rppd w=0.5u l=245u b=0
xrb vtap vss vss rppd w=0.5u l=163u b=0
rpd pdsrc pd 1k
xdut ib ib4 ibv ibc vtap pd rdy vdd vss ibias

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
xdut2 ib2 ib42 ibv2 ibc2 vtap2 pd rdy2 vdd2 vss ibias
vforce ib2 0 dc 0.7 ac 1
xb42 ib42 ib42 vss vss sg13_lv_nmos w=3.5u l=0.5u ng=2
xov2 ibv2 ibv2 vddl vddl sg13_lv_pmos w=4u l=1u ng=1
xoc2 ibc2 ibc2 vddl vddl sg13_lv_pmos w=4u l=1u ng=1

* m1-type device for the beta measure
vbg bg 0 0.6
vbd bd 0 0.03
xbeta bd bg vss vss sg13_lv_nmos w=3.5u l=0.5u ng=2

.nodeset v(xdut.q)={vdd} v(xdut2.q)={vdd} v(xdut.vg)=0.7 v(xdut2.vg)=0.7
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
let vs = v(xdut.s)
let rdy = v(rdy)
echo "ib_ua = $&ib"
let keep = ib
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
let pb = v(xdut.pb)
let pc = v(xdut.pc)
let xib = v(xdut.xib)
let vgi = v(xdut.vg)
let nb = v(xdut.nb)
let nc = v(xdut.nc)
let out = v(xdut.out)
let q = v(xdut.q)
echo "dbg pb=$&pb pc=$&pc xib=$&xib vg=$&vgi nb=$&nb nc=$&nc out=$&out q=$&q"

* ib held near the top of its range
let ibf = -i(vforce)*1e6
echo "ib_forced_ua = $&ibf"
ac lin 1 1 1
let rout = 1/abs(i(vforce))/1e6
echo "rout_mohm = $&rout"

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
