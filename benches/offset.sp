tayvo follower offset at each gain code
.param code=0 trim=16 pdon=0 iinv=10u iamp=0
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice
.include $ROOT/spice/tayvo.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/pins.inc

vdd vdd 0 {vdd}
vss vss 0 0
vpdn pds 0 {vdd*pdon}
xrig in g1s g0s t4s t3s t2s t1s t0s pds vrefs iout vdd vss rig

* operating points start from the woken amplifier (tools/nodesets.py)
.include $ROOT/benches/nodesets.inc
.csparam vdd={vdd}
.csparam nodeset_celsius={nodeset_celsius}

.control
save v(xrig.xdut.x) v(xrig.xdut.xamp.vc2) @n.xrig.xdut.xamp.xbias.xloop.xpibc0.nsg13_lv_pmos[ids] v(codev)
set wr_singlescale
set columns = "v(xrig.xdut.x) v(xrig.xdut.xamp.vc2) @n.xrig.xdut.xamp.xbias.xloop.xpibc0.nsg13_lv_pmos[ids] v(codev)"
* the corner's temperature, which a transient of 2 fs sets without an operating point
tran 1f 2f uic
let celsius = @r.xrig.xpin.rg1[temp]
let step = (celsius - nodeset_celsius)/2
let away = abs(celsius - nodeset_celsius)
set corner_c = "$&celsius"
set from_c = "$&nodeset_celsius"
set step_c = "$&step"
* codes 0 and 1, then 2 and 3, each sweep from its own operating point: within a sweep a gain
* pin only rises, as one that falls in a dc step sends newton into gmin stepping. Below 0 C
* and away from the temperature of the nodesets (slow_cold, where the first newton iteration
* gives NaN from any start) each point is reached from the nodesets' temperature in two steps,
* and the rows come in threes, the corner's last
set through = ""
if celsius < 0 and away > 1
  set through = "temp $from_c $corner_c $step_c"
end
dc $through vcode 0 1 1
wrdata offset.txt $columns
set appendwrite
dc $through vcode 2 3 1
wrdata offset.txt $columns
.endc
.end
