tayvo m1/m2 transconductance ratio at each code's drain level
.param code=0 trim=16 pdon=0 iinv=10u iamp=0
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice
.include $ROOT/spice/mirror.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/pins.inc

vdd vdd 0 {vdd}
vss vss 0 0
vpdn pds 0 {vdd*pdon}

xrig in g1s g0s t4s t3s t2s t1s t0s pds vrefs iout g g x x s s vdd vss rig_open

* operating points start from the woken amplifier (tools/nodesets.py)
.include $ROOT/benches/nodesets_open.inc
.csparam nodeset_celsius={nodeset_celsius}

* the nodesets hold the trim pins at nominal trim; at another trim they send every operating
* point into gmin stepping (10 s or more each), so the trim pins and their inverters are set again
.param bit0={trim-2*floor(trim/2)} bit1={floor(trim/2)-2*floor(trim/4)} bit2={floor(trim/4)-2*floor(trim/8)}
.param bit3={floor(trim/8)-2*floor(trim/16)} bit4={floor(trim/16)-2*floor(trim/32)}
.nodeset v(xrig.t0)={vdd*bit0} v(xrig.t1)={vdd*bit1} v(xrig.t2)={vdd*bit2} v(xrig.t3)={vdd*bit3}
+ v(xrig.t4)={vdd*bit4}
.nodeset v(xrig.xdut.xlad.t0b)={vdd*(1-bit0)} v(xrig.xdut.xlad.t1b)={vdd*(1-bit1)}
+ v(xrig.xdut.xlad.t2b)={vdd*(1-bit2)} v(xrig.xdut.xlad.t3b)={vdd*(1-bit3)} v(xrig.xdut.xlad.t4b)={vdd*(1-bit4)}

* a replica of the mirror at the core's terminal voltages, for the currents, gm and gds of m1 and
* m2, because the extracted devices are split by finger and renumbered. It is nominal in a
* mismatch run too, while the core's own devices are drawn
erin rin 0 in 0 1
erx rx 0 x 0 1
erg rg 0 g 0 1
xrep rin rx rg 0 mirror

* the mirror alone, one copy for each code: m1 at in, m2 at x of that code, both levels set
* from the amplifier. Each device has its own model card, so altermod leaves the amplifier alone
vgate gate 0 0.6
vd1 d1 0 30m
vd20 d20 0 30m
vd21 d21 0 47.52m
vd22 d22 0 75.36m
vd23 d23 0 120m
xm0 d1 d20 gate 0 mirror
xm1 d1 d21 gate 0 mirror
xm2 d1 d22 gate 0 mirror
xm3 d1 d23 gate 0 mirror

.control
set wr_singlescale
set columns = "v(codev) i(vpd) i(v.xrig.vout) v(in) v(g) v(x) v(xrig.xdut.vc1) v(xrig.xdut.vc2)"
set columns = "$columns @n.xrig.xdut.xbias.xloop.xpibc0.nsg13_lv_pmos[ids]"
set columns = "$columns @n.xrep.xm1.nsg13_lv_nmos[ids] @n.xrep.xm2.nsg13_lv_nmos[ids]"
set columns = "$columns @n.xrep.xm1.nsg13_lv_nmos[gm] @n.xrep.xm1.nsg13_lv_nmos[gds]"
set columns = "$columns @n.xrep.xm2.nsg13_lv_nmos[gm] @n.xrep.xm2.nsg13_lv_nmos[gds]"
set columns = "$columns @n.xrep.xm2.nsg13_lv_nmos[vdss] @n.xrep.xm2.nsg13_lv_nmos[vth]"
save v(codev) i(vpd) i(v.xrig.vout) v(in) v(g) v(x) v(xrig.xdut.vc1) v(xrig.xdut.vc2)
+ @n.xrig.xdut.xbias.xloop.xpibc0.nsg13_lv_pmos[ids]
+ @n.xrep.xm1.nsg13_lv_nmos[ids] @n.xrep.xm2.nsg13_lv_nmos[ids]
+ @n.xrep.xm1.nsg13_lv_nmos[gm] @n.xrep.xm1.nsg13_lv_nmos[gds]
+ @n.xrep.xm2.nsg13_lv_nmos[gm] @n.xrep.xm2.nsg13_lv_nmos[gds]
+ @n.xrep.xm2.nsg13_lv_nmos[vdss] @n.xrep.xm2.nsg13_lv_nmos[vth]
+ v(gate) @n.xm0.xm1.nsg13_lv_nmos[gm] @n.xm0.xm2.nsg13_lv_nmos[gm] @n.xm1.xm2.nsg13_lv_nmos[gm]
+ @n.xm2.xm2.nsg13_lv_nmos[gm] @n.xm3.xm2.nsg13_lv_nmos[gm] @n.xm0.xm1.nsg13_lv_nmos[ids]
+ @n.xm3.xm2.nsg13_lv_nmos[vdss] @n.xm3.xm2.nsg13_lv_nmos[vth]

* the corner's temperature, which a transient of 2 fs sets without an operating point
tran 1f 2f uic
let celsius = @r.xrig.xpin.rg1[temp]
let step = (celsius - nodeset_celsius)/2
let away = abs(celsius - nodeset_celsius)
set corner_c = "$&celsius"
set from_c = "$&nodeset_celsius"
set step_c = "$&step"
echo "celsius = $&celsius"

* below 0 C each point is reached from the nodesets' temperature in two steps (see offset.sp);
* the rows then come in threes, the corner's last, and the first column is the temperature
set through = ""
if celsius < 0 and away > 1
  set through = "temp $from_c $corner_c $step_c"
end

* chords of 0.2 uA around 8, 10 and 12 uA at each code; every sweep starts from the nodesets,
* because a gain pin that falls within a sweep sends newton into gmin stepping
foreach c 0 1 2 3
  alter vcode dc=$c
  dc $through iin 7.9u 11.9u 2u
  wrdata mirror_gm_amp.txt $columns
  set appendwrite
  dc $through iin 8.1u 12.1u 2u
  wrdata mirror_gm_amp.txt $columns
end
unset appendwrite

* the mirror alone at the amplifier's drain levels at 10 uA (the corner's row of the middle
* point of the first sweep of each code) and over a gate window around its working level
let mid = length(dc1.in)*2/3 - 1
let vc1_level = dc1.in[mid]
let vx0 = dc1.x[mid]
let vx1 = dc3.x[mid]
let vx2 = dc5.x[mid]
let vx3 = dc7.x[mid]
let g_low = dc1.g[mid] - 0.15
let g_high = dc7.g[mid] + 0.25
alter vd1 dc = vc1_level
alter vd20 dc = vx0
alter vd21 dc = vx1
alter vd22 dc = vx2
alter vd23 dc = vx3
let vc1_mv = vc1_level*1e3
echo "vc1_level_mv = $&vc1_mv"
set low = "$&g_low"
set high = "$&g_high"

set alone = "v(gate) @n.xm0.xm1.nsg13_lv_nmos[gm] @n.xm0.xm2.nsg13_lv_nmos[gm] @n.xm1.xm2.nsg13_lv_nmos[gm]"
set alone = "$alone @n.xm2.xm2.nsg13_lv_nmos[gm] @n.xm3.xm2.nsg13_lv_nmos[gm] @n.xm0.xm1.nsg13_lv_nmos[ids]"
set alone = "$alone @n.xm3.xm2.nsg13_lv_nmos[vdss] @n.xm3.xm2.nsg13_lv_nmos[vth]"

* four model cards in turn, each step taking one more effect out of all five devices:
* the full model, no mobility reduction (vertical field and coulomb scattering), no velocity
* saturation, no series resistance. What is left against the drain ratio is the charge sheet.
* the m1 of the other copies keep the full model, as only xm0.xm1 is read
dc $through vgate $low $high 5m
wrdata mirror_gm_alone0.txt $alone
altermod xm0.xm1:sg13g2_lv_nmos_psp mueo=0 cso=0
altermod xm0.xm2:sg13g2_lv_nmos_psp mueo=0 cso=0
altermod xm1.xm2:sg13g2_lv_nmos_psp mueo=0 cso=0
altermod xm2.xm2:sg13g2_lv_nmos_psp mueo=0 cso=0
altermod xm3.xm2:sg13g2_lv_nmos_psp mueo=0 cso=0
dc $through vgate $low $high 5m
wrdata mirror_gm_alone1.txt $alone
altermod xm0.xm1:sg13g2_lv_nmos_psp thesato=0 thesatl=0 thesatw=0 thesatlw=0
altermod xm0.xm2:sg13g2_lv_nmos_psp thesato=0 thesatl=0 thesatw=0 thesatlw=0
altermod xm1.xm2:sg13g2_lv_nmos_psp thesato=0 thesatl=0 thesatw=0 thesatlw=0
altermod xm2.xm2:sg13g2_lv_nmos_psp thesato=0 thesatl=0 thesatw=0 thesatlw=0
altermod xm3.xm2:sg13g2_lv_nmos_psp thesato=0 thesatl=0 thesatw=0 thesatlw=0
dc $through vgate $low $high 5m
wrdata mirror_gm_alone2.txt $alone
altermod xm0.xm1:sg13g2_lv_nmos_psp rsw1=0
altermod xm0.xm2:sg13g2_lv_nmos_psp rsw1=0
altermod xm1.xm2:sg13g2_lv_nmos_psp rsw1=0
altermod xm2.xm2:sg13g2_lv_nmos_psp rsw1=0
altermod xm3.xm2:sg13g2_lv_nmos_psp rsw1=0
dc $through vgate $low $high 5m
wrdata mirror_gm_alone3.txt $alone
.endc
.end
