tayvo m1 gate loop, broken between gc and g
.param code=3 trim=16 pdon=0 iinv=10u iamp=0
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/pins.inc

vdd vdd 0 {vdd}
vss vss 0 0
vpdn pds 0 {vdd*pdon}

* tian probe: series source towards the loop input g, shunt current into g
vt g gc dc 0 ac 0
it 0 g dc 0 ac 0
xrig in g1s g0s t4s t3s t2s t1s t0s pds vrefs iout gc g x x s s vdd vss rig_open

* operating points start from the woken amplifier (tools/nodesets.py)
.include $ROOT/benches/nodesets_open.inc

.control
set wr_singlescale
set sep = "_"
set vrun = "_v.txt"
set irun = "_i.txt"
* the margin falls monotonically towards low input and high code (at every corner the 16 cases of
* 8, 10, 12 uA, dark and codes 0 to 3 put the worst at 8 uA and code 3), so the ends are enough
foreach input 8u 12u 0
  foreach c 0 3
    alter iin dc=$input
    alter vcode dc=$c
    alter vt acmag=1
    alter it acmag=0
    ac dec 40 10k 5g
    wrdata loop_gate$sep$input$sep$c$vrun v(g) i(vt)
    alter vt acmag=0
    alter it acmag=1
    ac dec 40 10k 5g
    wrdata loop_gate$sep$input$sep$c$irun v(g) i(vt)
  end
end
.endc
.end
