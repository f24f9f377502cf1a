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

## Results

Figures from the schematic (kit junction areas, estimated wire loads), taken with
`signoff sim signoff/tayvo.toml BENCH --corner CORNER --samples 0` at each corner, without mismatch.
The trim and offset rows need 20 fixed-seed mismatch samples at every corner, and that run was not
completed here. In the part of it that ran, the tt samples that simulated cleanly trim to 0.1 to
0.7 % (at 8 uA up to 2.4 %), while other samples stop on an operating point ngspice cannot find or
land on a wrong one, so the trim rows are not shown met. Limits are the specification's.

| row | bench figure | limit | tt | slow_cold | slow_hot | fast_hot | fast_cold | status |
|---|---|---|---|---|---|---|---|---|
| function_typical, function | function.gain_error_pct (%) | <= 12 | 0.94 | 3.61 | 4.45 | 6.17 | 0.45 | met |
| gain_error_trimmed | trim.error_pct (%) | <= 2.5 | 0.1 to 0.7 in clean samples | | | | | open |
| bandwidth | ac.bandwidth_mhz (MHz) | >= 10 | 41.0 | 46.1 | 15.7 | 19.6 | 66.4 | met |
| bandwidth_stretch | ac.bandwidth_mhz (MHz) | >= 30 | 41.0 | 46.1 | 15.7 | 19.6 | 66.4 | stretch, missed at the hot corners |
| thd | thd.thd_dbc (dBc) | <= -40 | -50.1 | -52.5 | -59.3 | -50.8 | -50.6 | met |
| supply_current | supply.idd_ua (uA) | <= 400 at tt | 335.5 | 361.1 | 240.0 | 278.4 | 413.0 | met at tt |
| powerdown_current | powerdown.idd_ua (uA) | <= 1 at fast_hot | 0.007 | 0.002 | 0.041 | 0.415 | 0.017 | met |
| wakeup | wakeup.settle_us (us) | <= 2 | 2.37 | 3.05 | 3.61 | 3.25 | 2.12 | missed |
| startup | startup.ib_ua (uA) | >= 1 | 12.2 | 13.9 | 7.37 | 8.58 | 16.1 | met |
| pm_gate | loop_gate.pm_deg (deg) | >= 45 | 66.7 | 68.2 | 73.6 | 71.3 | 62.4 | met |
| pm_follower | loop_follower.pm_deg (deg) | >= 45 | 56.2 | 50.9 | 61.9 | 59.2 | 45.7 | met |
| pm_vc1 | loop_vc1.pm_deg (deg) | >= 45 | 65.6 | 67.0 | 68.6 | 67.6 | 64.3 | met |
| follower_offset | offset.follower_mv (mV) | <= 1.5 | 0.20 | 0.35 | 0.73 | 2.31 | 0.31 | missed at fast_hot |
| noise_stretch | noise.input_pa_rthz (pA/rtHz) | <= 5 at tt | 22.3 | 21.2 | 26.3 | 27.4 | 21.2 | stretch, missed |
| model_agreement | model.gain_delta_db (dB) | <= 0.1 | | | | | | model not written |

The bias current IB at the same operating points is 12.2, 13.9, 7.4, 8.6 and 16.1 uA.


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
