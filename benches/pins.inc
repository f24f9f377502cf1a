* gain and trim pins from the parameters code and trim, through level sources a sweep can step
vref vrefs 0 {vref}
vlevel level 0 {vdd}
vcode codev 0 {code}
vtrim trimv 0 {trim}
bg1 g1s 0 v=v(level)*(floor((v(codev)+0.25)/2)-2*floor((v(codev)+0.25)/4))
bg0 g0s 0 v=v(level)*(floor(v(codev)+0.25)-2*floor((v(codev)+0.25)/2))
bt4 t4s 0 v=v(level)*(floor((v(trimv)+0.25)/16)-2*floor((v(trimv)+0.25)/32))
bt3 t3s 0 v=v(level)*(floor((v(trimv)+0.25)/8)-2*floor((v(trimv)+0.25)/16))
bt2 t2s 0 v=v(level)*(floor((v(trimv)+0.25)/4)-2*floor((v(trimv)+0.25)/8))
bt1 t1s 0 v=v(level)*(floor((v(trimv)+0.25)/2)-2*floor((v(trimv)+0.25)/4))
bt0 t0s 0 v=v(level)*(floor(v(trimv)+0.25)-2*floor((v(trimv)+0.25)/2))

* photodiode at iinv, with iamp peak at 100 kHz in a transient, 200 fF junction
iin 0 pdn dc {iinv} sin({iinv} {iamp} 100k)
vpd pdn in 0
cpd in 0 200f
