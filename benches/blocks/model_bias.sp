tayvo model: bias outputs after a wake
.include @HEADER@
.include @NETLIST@
.param vtap_level = @VTAP@ vc1_level = @VC1@

* the supply ramps with pd high, then pd is released, as on a tester
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vpd pds 0 pwl(0 0 1u {vdd} 1.1u {vdd} 1.102u 0)
rpd pds pd 1k
vtap vtap 0 {vtap_level}
xbias ib ib4 ibv ibc vtap iov pd rdy vdd vss ibias

* the overdrive current into in at the vc1 level
viov iov 0 {vc1_level}

* ib and ib4 into their gate levels, the ota biases into diodes as in the ota
vib ib 0 0.6
vib4 ib4 0 0.6
vmibv ov ibv 0
xov ov ov vdd vdd sg13_lv_pmos w=5u l=2u ng=1
vmibc oc ibc 0
xoc oc oc vdd vdd sg13_lv_pmos w=5u l=2u ng=1

.control
save i(vib) i(vib4) i(vmibv) i(vmibc) i(viov) v(rdy)
tran 20n 3.1u 0 20n uic
meas tran ib avg i(vib) from=2.8u to=3.1u
meas tran ib4 avg i(vib4) from=2.8u to=3.1u
meas tran ibv avg i(vmibv) from=2.8u to=3.1u
meas tran ibc avg i(vmibc) from=2.8u to=3.1u
meas tran iov avg i(viov) from=2.8u to=3.1u
meas tran ib_early avg i(vib) from=2.5u to=2.6u
meas tran rdy find v(rdy) at=3.1u
let ib_drift = ib - ib_early
echo "ib_drift = $&ib_drift"
.endc
.end
