core follower offset at each gain code, core alone with ideal bias and ladder levels
.include $ROOT/spice/core.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/benches/board.inc

* ladder taps: VC1 at trim 16, VC2 at the tap of each code
.param vc1=0.03

* IB, IB4 and the OTA bias as the amplifier's schematic gives them at each corner (offset bench,
* code 0), picked by the corner's supply and temperature
.param ib_tt=12.2u ib_slow_cold=14.1u ib_slow_hot=7.5u ib_fast_hot=8.6u ib_fast_cold=15.9u
.param ibc_tt=10.5u ibc_slow_cold=12.0u ibc_slow_hot=6.5u ibc_fast_hot=7.5u ibc_fast_cold=13.7u

vdd vdd 0 {vdd}
vss vss 0 0
vpdi pdi 0 0
vpdib pdib 0 {vdd}

* ladder taps and bias outputs
vs s 0 {vc1}
vcode code 0 0
by y 0 v={vc1/ladder_gain0}*(v(code) < 0.5 ? ladder_gain0 : v(code) < 1.5 ? ladder_gain1 : v(code) < 2.5 ? ladder_gain2 : ladder_gain3)
bib vdd g i=vdd < 1.14 ? (temper > 50 ? ib_slow_hot : ib_slow_cold) : vdd > 1.26 ? (temper > 50 ? ib_fast_hot : ib_fast_cold) : ib_tt
bib4 vdd ib4 i=vdd < 1.14 ? (temper > 50 ? ib_slow_hot : ib_slow_cold) : vdd > 1.26 ? (temper > 50 ? ib_fast_hot : ib_fast_cold) : ib_tt
bibc ibc 0 i=vdd < 1.14 ? (temper > 50 ? ibc_slow_hot : ibc_slow_cold) : vdd > 1.26 ? (temper > 50 ? ibc_fast_hot : ibc_fast_cold) : ibc_tt

* photodiode at 10 uA, 200 fF junction
iin 0 pdn 10u
vpd pdn in 0
cpd in 0 200f

* gate loop closed at G, follower closed at X, as in the amplifier
xcore in g g x x y s ib4 iout imon ibc vdd vss pdi pdib core
vout iout ioutl 0
xadc ioutl vss adc
xmon imon vss monitor

.nodeset v(g)=0.6 v(in)=0.03
.option method=gear reltol=1e-4
.control
save v(x) v(y) v(in) v(g) v(s) i(vout) @bib[i] @bibc[i]
dc vcode 0 3 1
let points = length(v(x))
if points <> 4
  echo "core_offset: the code sweep gave $&points points, not 4"
  quit 1
end
let offset = 1e3*(v(x) - v(y))
let offset_code0_mv = offset[0]
let offset_code1_mv = offset[1]
let offset_code2_mv = offset[2]
let offset_code3_mv = offset[3]
let follower_mv = vecmax(abs(offset))

* state of the loops: IN near VC1, G inside its range, the M2 current reaching IOUT
let in_mv = 1e3*vecmax(abs(v(in) - v(s)))
let g_min_v = vecmin(v(g))
let g_max_v = vecmax(v(g))
let iout_code3_ua = 1e6*i(vout)[3]
let ib_ua = 1e6*@bib[i][0]
let ibc_ua = 1e6*@bibc[i][0]
print offset_code0_mv offset_code1_mv offset_code2_mv offset_code3_mv follower_mv in_mv g_min_v g_max_v iout_code3_ua ib_ua ibc_ua
.endc
.end
