Tayvo
=====

Tayvo is a programmable-gain current amplifier macro on IHP SG13G2. It scales a monitor-photodiode
current (10 uA DC, up to 2 uA peak, 200 fF) into an ADC input (2 kohm rppd in parallel with 1 pF
cmim) with a gain of 0, 4, 8 or 12 dB, set by two pins and trimmed by five. It is built on the
resistive mirror: M1 and M2 run in triode with a common gate, their drains are held at VC1 and VC2
from one rppd ladder, and the incremental gain is VC2/VC1. It powers down between samples.

```
            VREF                                          VDD
             |                                             |
   G1:0 ---[ladder]--- VC2 --+-----------------------> Y [conveyor]---- IOUT  (ADC: 2 kohm || 1 pF)
   T4:0 ---[      ]--- VC1   = bypass (MIM)            X|   |  |------ IMON  (1/4 copy)
                        |                               |  XS
                    [vc1drv]--S--[shifter: M4]          |
   photodiode                        |                  |
   (I + 200 fF) --> IN ---[shifter: M3, M3c]--GC=G------+----+
                     |                            |     |
                     +-------- M1  [mirror]  M2 --+-----+
                              VSS            VSS
   [ibias: beta-tracking reference, start-up, cascode outputs IB, IB4 and OTA biases]
   [pdctl: power-down, bias-ready gating, internal PDI]
```

RESULTS_TABLE

Only a `SIGNOFF PASS` verdict of `signoff run` is a sign-off. Every figure above is from the
schematic, simulated with the kit's junction areas and estimated wire loads; the core is not drawn
yet. The rows that are not met, and the parts not built yet, are listed in `signoff/pending`.

Pins
----

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, -10 to 100 C |
| VREF | input | 0.5 V reference for the ladder only, no current in power-down |
| IN | input | photodiode current, 8 to 12 uA |
| IOUT | output | current into the ADC load |
| IMON | output | one quarter of IOUT; tie to VSS if unused |
| G1, G0 | input | gain code 0 to 3 for 0, 4, 8 and 12 dB |
| T4 to T0 | input | VC1 trim, offset binary, 16 is nominal, one step is 0.8 % |
| PD | input | high powers the macro down |

Set-up and use
--------------

The project needs `signoff`, the sign-off command of this machine, with ngspice 45 and the IHP
SG13G2 kit under `$PDK_ROOT`, and Python 3 with pip. Two commands do all the set-up on a fresh
machine. The first simulates the whole amplifier at the typical corner and prints its gain at each
code; the second runs the unit tests and the whole sign-off, as CI does.

    make typical
    make test

`make corners BENCH=ac` runs one testbench at every corner while designing, and `make ladder`
regenerates `spice/ladder.spice` from `tools/gen_ladder.py`.

Layout of the repository
------------------------

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: mirror, shifter, ota, conveyor, vc1drv, ibias, ladder, pdctl, and the levels core, amp and tayvo |
| `benches/` | the ngspice testbenches that `signoff/tayvo.toml` runs; `benches/blocks/` holds the block benches |
| `tayvo/` | the trim procedure and the measurements that turn bench data into figures |
| `tests/` | unit tests of the measurements and the trim procedure, and the planted faults |
| `doc/` | design review findings and design failures |
