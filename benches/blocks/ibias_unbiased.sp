ibias operating point steered towards the unbiased state
* the static start-up must leave no dc solution with the bias off, so an operating point started
* from an off bias with ready high has to land on the biased one

vdd vdd 0 {vdd}
vss vss 0 0
vref ref 0 {vref}
vpd pdsrc 0 0
rpd pdsrc pd 1k

* vtap ladder, 0.2 v from about 50 kohm
xra ref vtap vss rppd w=0.5u l=245u b=0
xrb vtap vss vss rppd w=0.5u l=163u b=0
xdut ib ib4 ibv ibc vtap iov pd rdy vdd vss ibias

* loads as in the dc bench
vmib ib g 0
xg g g vss vss sg13_lv_nmos w=1u l=4u ng=1
xb4 ib4 ib4 vss vss sg13_lv_nmos w=3.5u l=0.5u ng=2
xov ibv ibv vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xoc ibc ibc vdd vdd sg13_lv_pmos w=4u l=1u ng=1

.nodeset v(xdut.xloop.pb)={vdd} v(xdut.xloop.pc)={vdd} v(xdut.xloop.vg)=0 v(xdut.xloop.s)=0
.nodeset v(xdut.xloop.q)={vdd} v(xdut.xloop.rq)={vdd} v(rdy)={vdd} v(xdut.xloop.st)=0

.control
op
let ib = i(vmib)*1e6
let ready = v(rdy)
echo "ib_ua = $&ib"
echo "v_rdy = $&ready"
.endc
.end
