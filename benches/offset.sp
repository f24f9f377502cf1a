tayvo follower offset at each gain code, read after a wake out of power-down
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice
.include $ROOT/spice/tayvo.spice
.include $ROOT/benches/board.inc

* only the settled end of each code is read, so the wake needs no precision on its way; reltol
* 1e-3 halves its time steps, and the reads still agree with a dc operating point at 1e-4 to
* well under a microvolt
* 1 fF on every node: without it a slow_cold sample stopped on 'timestep too small' in the
* supply ramp; capacitors leave the reads unchanged
.option reltol=1e-3 cshunt=1e-15

* supply and reference ramp in 1 us with PD high, PD released at 1.1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vref vrefs 0 pwl(0 0 1u {vref})
vpdn pds 0 pwl(0 0 1u {vdd} 1.1u {vdd} 1.102u 0)
xrig in g1s g0s t4s t3s t2s t1s t0s pds vrefs iout vdd vss rig

* gain code 0 until 3.6 us, then 1, 2 and 3 for 2 us each
* a code step pulls IB off by up to 1 uA, and X - VC2 follows its recovery, whose time constant
* is about 0.2 us at 125 C
vg1 g1s 0 pwl(0 0 5.6u 0 5.62u {vdd})
vg0 g0s 0 pwl(0 0 3.6u 0 3.62u {vdd} 5.6u {vdd} 5.62u 0 7.6u 0 7.62u {vdd})

* nominal trim 16
vt4 t4s 0 pwl(0 0 1u {vdd})
vt3 t3s 0 0
vt2 t2s 0 0
vt1 t1s 0 0
vt0 t0s 0 0

* photodiode
iin 0 pdn dc 10u
vpd pdn in 0
cpd in 0 200f

.control
save v(xrig.xdut.x) v(xrig.xdut.xamp.vc2) @n.xrig.xdut.xamp.xbias.xloop.xpibc0.nsg13_lv_pmos[ids] v(xrig.xdut.xamp.rdy) v(xrig.xdut.xamp.pdi) v(g1s) v(g0s)
* no operating point: the state is the one the wake reaches
* steps longer than 20 ns in the ramp or the wake stop some samples on 'timestep too small'
tran 100n 9.6u 0 20n uic
set wr_singlescale
wrdata offset.txt v(xrig.xdut.x) v(xrig.xdut.xamp.vc2) @n.xrig.xdut.xamp.xbias.xloop.xpibc0.nsg13_lv_pmos[ids] v(xrig.xdut.xamp.rdy) v(xrig.xdut.xamp.pdi) v(g1s) v(g0s)
.endc
.end
