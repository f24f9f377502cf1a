ibias power-down current
* abstol raised: nA currents in the powered-down copy stalled the time step
.option method=gear reltol=1e-4 abstol=1e-10

vss vss 0 0
vref ref 0 {vref}
vload vddl 0 {vdd}

* a: pd high from the start, b: running, then pd raised at 10 us
vdda vdda 0 {vdd}
vddb vddb 0 pwl(0 0 1u {vdd})
vloadb vddlb 0 pwl(0 0 1u {vdd})
vpda pda 0 {vdd}
vpdb pdb 0 pwl(0 0 10u 0 10.001u {vdd})
rpda pda pdina 1k
rpdb pdb pdinb 1k
xraa ref tapa vss rppd w=0.5u l=245u b=0
xrba tapa vss vss rppd w=0.5u l=163u b=0
xrab ref tapb vss rppd w=0.5u l=245u b=0
xrbb tapb vss vss rppd w=0.5u l=163u b=0
xduta iba ib4a ibva ibca tapa iova pdina rdya vdda vss ibias
xdutb ibb ib4b ibvb ibcb tapb iovb pdinb rdyb vddb vss ibias

* loads
vma iba ga 0
xga ga ga vss vss sg13_lv_nmos w=1u l=4u ng=1
vm4a ib4a b4a 0
xb4a b4a b4a vss vss sg13_lv_nmos w=3.5u l=0.5u ng=2
vmva ova ibva 0
xova ova ova vddl vddl sg13_lv_pmos w=4u l=1u ng=1
vmca oca ibca 0
xoca oca oca vddl vddl sg13_lv_pmos w=4u l=1u ng=1
vmb ibb gb 0
xgb gb gb vss vss sg13_lv_nmos w=1u l=4u ng=1
vm4b ib4b b4b 0
xb4b b4b b4b vss vss sg13_lv_nmos w=3.5u l=0.5u ng=2
vmvb ovb ibvb 0
xovb ovb ovb vddlb vddlb sg13_lv_pmos w=4u l=1u ng=1
vmcb ocb ibcb 0
xocb ocb ocb vddlb vddlb sg13_lv_pmos w=4u l=1u ng=1

.control
tran 10n 30u
meas tran ida avg i(vdda) from=20u to=30u
meas tran idb avg i(vddb) from=20u to=30u
meas tran idrun avg i(vddb) from=8u to=9.9u
meas tran iba avg i(vma) from=20u to=30u
meas tran ibb avg i(vmb) from=20u to=30u
meas tran ib4b avg i(vm4b) from=20u to=30u
meas tran ibvb avg i(vmvb) from=20u to=30u
meas tran ibcb avg i(vmcb) from=20u to=30u
meas tran rdyb max v(rdyb) from=20u to=30u
let a = -ida*1e9
let b = -idb*1e9
let r = -idrun*1e6
let o1 = ibb*1e9
let o2 = ib4b*1e9
let o3 = ibvb*1e9
let o4 = ibcb*1e9
let o5 = iba*1e9
echo "idd_pd_na = $&b"
echo "idd_pd_from_start_na = $&a"
echo "idd_run_ua = $&r"
echo "ib_pd_na = $&o1"
echo "ib_pd_from_start_na = $&o5"
echo "ib4_pd_na = $&o2"
echo "ibv_pd_na = $&o3"
echo "ibc_pd_na = $&o4"
echo "rdy_pd_max_v = $&rdyb"
.endc
.end
