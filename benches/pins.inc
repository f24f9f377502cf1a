* static pins from the parameters code and trim
vref vrefs 0 {vref}
vg1 g1s 0 {vdd*floor(code/2)}
vg0 g0s 0 {vdd*(code-2*floor(code/2))}
vt4 t4s 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vt3 t3s 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vt2 t2s 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt1 t1s 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0s 0 {vdd*(trim-2*floor(trim/2))}

* photodiode at iinv, with iamp peak at 100 kHz in a transient, 200 fF junction
iin 0 pdn dc {iinv} sin({iinv} {iamp} 100k)
vpd pdn in 0
cpd in 0 200f
