ibias start-up after a supply ramp and after power-down
* abstol raised: nA currents in the powered-down copy stalled the time step
.option method=gear reltol=1e-4 abstol=1e-10
.csparam tpd = 5u
.csparam vhalf = {vdd/2}

vss vss 0 0
vref ref 0 {vref}

* supply ramps of 1 us and 10 us, and a fixed supply with pd released at 5 us
vdda vdda 0 pwl(0 0 1u {vdd})
vddb vddb 0 pwl(0 0 10u {vdd})
vddc vddc 0 {vdd}
vpda pda 0 0
vpdb pdb 0 0
vpdc pdc 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)

xraa ref tapa vss rppd w=0.5u l=245u b=0
xrba tapa vss vss rppd w=0.5u l=163u b=0
xrab ref tapb vss rppd w=0.5u l=245u b=0
xrbb tapb vss vss rppd w=0.5u l=163u b=0
xrac ref tapc vss rppd w=0.5u l=245u b=0
xrbc tapc vss vss rppd w=0.5u l=163u b=0
rpda pda pdina 1k
rpdb pdb pdinb 1k
rpdc pdc pdinc 1k

xduta iba ib4a ibva ibca tapa iova pdina rdya vdda vss ibias
xdutb ibb ib4b ibvb ibcb tapb iovb pdinb rdyb vddb vss ibias
xdutc ibc ib4c ibvc ibcc tapc iovc pdinc rdyc vddc vss ibias

* loads as in the dc bench
vma iba ga 0
xga ga ga vss vss sg13_lv_nmos w=1u l=4u ng=1
xb4a ib4a ib4a vss vss sg13_lv_nmos w=3.5u l=0.5u ng=2
xova ibva ibva vdda vdda sg13_lv_pmos w=4u l=1u ng=1
xoca ibca ibca vdda vdda sg13_lv_pmos w=4u l=1u ng=1
vmb ibb gb 0
xgb gb gb vss vss sg13_lv_nmos w=1u l=4u ng=1
xb4b ib4b ib4b vss vss sg13_lv_nmos w=3.5u l=0.5u ng=2
xovb ibvb ibvb vddb vddb sg13_lv_pmos w=4u l=1u ng=1
xocb ibcb ibcb vddb vddb sg13_lv_pmos w=4u l=1u ng=1
vmc ibc gc 0
xgc gc gc vss vss sg13_lv_nmos w=1u l=4u ng=1
xb4c ib4c ib4c vss vss sg13_lv_nmos w=3.5u l=0.5u ng=2
xovc ibvc ibvc vddc vddc sg13_lv_pmos w=4u l=1u ng=1
xocc ibcc ibcc vddc vddc sg13_lv_pmos w=4u l=1u ng=1
xcga ga vss cparasitic c=50f
xcgb gb vss cparasitic c=50f
xcgc gc vss cparasitic c=50f

.control
tran 10n 40u
let ia = i(vma)*1e6
let ib = i(vmb)*1e6
let ic = i(vmc)*1e6
meas tran fa find ia at=39u
meas tran fb find ib at=39u
meas tran fc find ic at=39u
let ea = abs(ia/fa - 1)
let eb = abs(ib/fb - 1)
let ec = abs(ic/fc - 1)
meas tran sa when ea=0.01 cross=last
meas tran sb when eb=0.01 cross=last
meas tran sc when ec=0.01 cross=last
let ta = sa*1e6
let tb = sb*1e6
let tc = (sc - tpd)*1e6
meas tran ra when v(rdya)=vhalf rise=1
meas tran rb when v(rdyb)=vhalf rise=1
meas tran rc when v(rdyc)=vhalf rise=1
meas tran ira find ia at=ra
meas tran irb find ib at=rb
meas tran irc find ic at=rc
let rdya_us = ra*1e6
let rdyb_us = rb*1e6
let rdyc_us = (rc - tpd)*1e6
let ibrdya = ira/fa*100
let ibrdyb = irb/fb*100
let ibrdyc = irc/fc*100
let fmin = fa
if fb < fmin
 let fmin = fb
end
if fc < fmin
 let fmin = fc
end
echo "ib_ua = $&fmin"
echo "ib_ramp1_ua = $&fa"
echo "ib_ramp10_ua = $&fb"
echo "ib_pd_ua = $&fc"
echo "t_settle_ramp1_us = $&ta"
echo "t_settle_ramp10_us = $&tb"
echo "t_settle_pd_us = $&tc"
echo "t_rdy_ramp1_us = $&rdya_us"
echo "t_rdy_ramp10_us = $&rdyb_us"
echo "t_rdy_pd_us = $&rdyc_us"
echo "ib_at_rdy_ramp1_pct = $&ibrdya"
echo "ib_at_rdy_ramp10_pct = $&ibrdyb"
echo "ib_at_rdy_pd_pct = $&ibrdyc"
wrdata startup.dat ia ib ic v(rdya) v(rdyb) v(rdyc)
.endc
.end
