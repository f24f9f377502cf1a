pdctl power-down logic
.option method=gear reltol=1e-4
.csparam vhalf = {vdd/2}

vss vss 0 0
vdd vdd 0 {vdd}
vref ref 0 {vref}

* logic part: pd through 1 kohm, rdy from a small inverter
vpd pdsrc 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0)
vrdy rdysrc 0 pwl(0 {vdd} 6u {vdd} 6.001u 0 8u 0 8.001u {vdd})
rpd pdsrc pd 1k
rrdy rdysrc rdy 5k
xdut pd rdy pdi pdib vdd vss pdctl
xcl1 pdi vss cparasitic c=200f
xcl2 pdib vss cparasitic c=200f

* supply ramp with the real bias block giving rdy
vddr vddr 0 pwl(0 0 1u {vdd})
vpdr pdr 0 0
xra ref tap vss rppd w=0.5u l=245u b=0
xrb tap vss vss rppd w=0.5u l=163u b=0
xbias ib ib4 ibv ibc tap iov pdr rdyr vddr vss ibias
xg ib ib vss vss sg13_lv_nmos w=1u l=4u ng=1
xb4 ib4 ib4 vss vss sg13_lv_nmos w=3.5u l=0.5u ng=2
xov ibv ibv vddr vddr sg13_lv_pmos w=4u l=1u ng=1
xoc ibc ibc vddr vddr sg13_lv_pmos w=4u l=1u ng=1
vmr vddr vddp 0
xdutr pdr rdyr pdir pdibr vddp vss pdctl
xclr1 pdir vss cparasitic c=200f
xclr2 pdibr vss cparasitic c=200f

.control
tran 1n 12u
meas tran tpd_on when v(pdi)=vhalf rise=1 from=1.9u
meas tran tpd_on_ref when v(pd)=vhalf rise=1 from=1.9u
meas tran tpd_off when v(pdi)=vhalf fall=1 from=3.9u
meas tran tpd_off_ref when v(pd)=vhalf fall=1 from=3.9u
meas tran trdy_off when v(pdi)=vhalf rise=1 from=5.9u
meas tran trdy_off_ref when v(rdy)=vhalf fall=1 from=5.9u
meas tran tb_on when v(pdib)=vhalf fall=1 from=1.9u
meas tran tr_pdi when v(pdi)=0.1*{vdd} rise=1 from=1.9u
meas tran tr_pdi2 when v(pdi)=0.9*{vdd} rise=1 from=1.9u
let d1 = (tpd_on - tpd_on_ref)*1e12
let d2 = (tpd_off - tpd_off_ref)*1e12
let d3 = (trdy_off - trdy_off_ref)*1e12
let d4 = (tb_on - tpd_on_ref)*1e12
let rise = (tr_pdi2 - tr_pdi)*1e12
echo "pd_to_pdi_ps = $&d1"
echo "pd_release_to_pdi_ps = $&d2"
echo "rdy_low_to_pdi_ps = $&d3"
echo "pd_to_pdib_ps = $&d4"
echo "pdi_rise_10_90_ps = $&rise"

* levels and static current in quiet windows
meas tran pdi_hi avg v(pdi) from=3u to=3.9u
meas tran pdi_lo avg v(pdi) from=1u to=1.9u
meas tran pdib_lo avg v(pdib) from=3u to=3.9u
meas tran pdib_hi avg v(pdib) from=1u to=1.9u
meas tran iq_run avg i(vdd) from=1u to=1.9u
meas tran iq_pd avg i(vdd) from=3u to=3.9u
let iqr = -iq_run*1e9
let iqp = -iq_pd*1e9
echo "pdi_high_v = $&pdi_hi"
echo "pdi_low_v = $&pdi_lo"
echo "pdib_high_v = $&pdib_hi"
echo "pdib_low_v = $&pdib_lo"
echo "idd_run_na = $&iqr"
echo "idd_pd_na = $&iqp"

* ramp: pdi must follow the supply until rdy
meas tran trdy when v(rdyr)=vhalf rise=1
let margin = v(pdir) - 0.9*v(vddr)
meas tran mmin min margin from=0.6u to=trdy
meas tran tpdi_low when v(pdir)=vhalf fall=1
wrdata ramp.dat v(vddr) v(pdir) v(pdibr) v(rdyr)
let trdy_us = trdy*1e6
let tlow_us = tpdi_low*1e6
echo "ramp_rdy_us = $&trdy_us"
echo "ramp_pdi_low_us = $&tlow_us"
echo "ramp_pdi_margin_v = $&mmin"
.endc
.end
