tayvo conveyor follower loop, broken between x and xs
.param code=3 trim=16 pdon=0 iinv=10u iamp=0
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice
.include $ROOT/benches/board.inc
.include $ROOT/benches/pins.inc

vdd vdd 0 {vdd}
vss vss 0 0
vpdn pds 0 {vdd*pdon}

* tian probe: series source towards the loop input xs, shunt current into xs
vt xs x dc 0 ac 0
it 0 xs dc 0 ac 0
xrig in g1s g0s t4s t3s t2s t1s t0s pds vrefs iout g g xs x s s vdd vss rig_open

* operating points start from the woken amplifier (tools/nodesets.py)
.include $ROOT/benches/nodesets_open.inc

.control
set wr_singlescale
set sep = "_"
set vrun = "_v.txt"
set irun = "_i.txt"
foreach input 10u
  foreach c 0 1 2 3
    alter iin dc=$input
    alter vcode dc=$c
    alter vt acmag=1
    alter it acmag=0
    ac dec 40 10k 5g
    wrdata loop_follower$sep$input$sep$c$vrun v(xs) i(vt)
    alter vt acmag=0
    alter it acmag=1
    ac dec 40 10k 5g
    wrdata loop_follower$sep$input$sep$c$irun v(xs) i(vt)
  end
end
.endc
.end
