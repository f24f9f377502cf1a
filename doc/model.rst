Gain model
==========

The model in ``tayvo/model.py`` gives the incremental gain and the output pedestal of each gain
code from the resistive-mirror expressions. Its parameters are fitted at each corner from block
simulations of the extracted core and of the schematic ladder, bias generator and VC1 driver, and
the same testbench then measures the whole amplifier, so the two gains meet in one run.

Equations
---------

M1 and M2 share the gate G. M1 carries the input current, the bias current that M3 brings into
IN and the overdrive current that the bias generator puts into IN, at the drain level V(IN); M2
carries I2 at V(X)::

    I1 = IB + IOV + Iin
    V(IN) = VC1 + Vos,driver + Vos,shifter + R_IN Iin
    V(X) = VC2 + Vos,follower - RX I2

Both devices follow the charge-sheet triode current, with VP = (VG - VT)/n and
q(V) = 2 UT ln(1 + exp((VP - V)/(2 UT)))::

    ID = (beta n/2)(q(0)^2 - q(VD)^2) / (1 + theta n (q(0) + q(VD))/2)

Far above threshold this is beta((VG - VT) VD - n VD^2/2)/(1 + theta(VG - VT - n VD/2)), whose
transconductance is beta VD, so square-law devices give exactly VC2/VC1. The incremental gain
follows "CMOS controllable current amplifier optimized for opto-electronic information and
communication technologies" (section 2.3, equation 6), with the gate loop and the follower
written as the movement of IN and X::

    dIOUT/dIin = k (gm2/gm1) (1 - gds1 R_IN) / (1 + gds2 RX)
    IOUT = k I2 + I0

G is found from I1 at V(IN), I2 from G at V(X), and the pedestal is IOUT at zero input. Mismatch
enters through the separate fits of M1 and M2 (beta, VT), the offsets of the follower, the VC1
driver and M3/M4, and the ratio k of the conveyor mirror.

Parameters and their fit
------------------------

=================  ==========================================================================
parameter          block simulation (benches/blocks/model_*.sp)
=================  ==========================================================================
VC1, VC2           ladder alone, pins by sources, VC1 at nominal trim, VC2 at each code
IB, IOV            bias generator woken from power-down in a transient, mean over its last 0.3 us,
                   the overdrive output held at the VC1 level
beta, VT, n,       M1 and M2 in the powered core, G swept over 80 mV around the working point and
theta              the drain from 20 to 140 mV; the IN current less the M3 current from GC, less
                   the clamp current with G at VSS
Vos,driver,        core and VC1 driver with both loops closed, biases and taps from sources,
Vos,shifter, R_IN  10 uA into IN with a 0.2 uA step
Vos,follower, RX,  core with M1/M2 off and a current drawn from X over 10 % around each code's I2,
k, I0              IOUT into the ADC load
=================  ==========================================================================

The device fit is local: relative errors of current and transconductance, with equal weight, over
the gate window of the working point. Over that window the ratio of transconductances at two drain
levels is held within about 0.6 %, which sets most of the remaining disagreement at 12 dB. A fit
over a wider gate range misses that ratio by 1 to 4 %, so the window is kept narrow.

The model testbench (``python3 -m tayvo.model_bench``, bench ``model`` of signoff/tayvo.toml) fits
the parameters, then wakes the amplifier at nominal trim with the trim testbench's wake and sweeps,
and prints the model and transistor gains of each code at 10 uA, the fitted parameters and
``gain_delta_db``, the worst |20 log10(G_model/G_transistors)|. It fails on any simulation error,
a missing value, a fit worse than 1 % rms or a bias generator that is not ready.

Results
-------

Runs of the ``model`` bench in the CI run on 9c6ce47 (``signoff run``, extracted core, nominal
devices). Gains are model over transistors at 10 uA and nominal trim.

=========  ===============  ===============  ===============  ===============  ========  =====
corner     0 dB             4 dB             8 dB             12 dB            delta dB  CPU s
=========  ===============  ===============  ===============  ===============  ========  =====
tt         1.0000 / 0.9999  1.5869 / 1.5883  2.5215 / 2.5226  4.0188 / 4.0018  0.037     50
slow_cold  1.0015 / 1.0012  1.5875 / 1.5889  2.5130 / 2.5140  3.9902 / 3.9663  0.052     54
slow_hot   1.0019 / 1.0013  1.5892 / 1.5894  2.5204 / 2.5198  4.0125 / 3.9978  0.032     39
fast_hot   1.0133 / 1.0129  1.5981 / 1.5988  2.5288 / 2.5288  4.0401 / 4.0287  0.025     41
fast_cold  1.0017 / 1.0015  1.5866 / 1.5882  2.5261 / 2.5280  4.0511 / 4.0341  0.037     48
=========  ===============  ===============  ===============  ===============  ========  =====

The model reads high at 12 dB at every corner (0.3 to 0.6 %), which is the device fit at the
highest drain level. The conveyor mirror ratio k lies within 0.62 % of one at every code and
corner, and the ``output_mirror`` row holds it within 2 %.

Input noise
-----------

The model estimates the input-referred current noise at 1 MHz and 12 dB from the .noise
contributions of the blocks in front of the mirror (``model.input_noise``)::

    in^2 = (I1/V(IN))^2 (vtap^2 + vdriver^2 + vM3M4^2) + (I1/V(X))^2 vfollower^2 + iIB^2

The first term is the noise voltage at IN from the VC1 tap of the ladder, the VC1 driver and the
M3/M4 shifter with its cascodes and booster. Deep in triode gds1 = I1/V(IN), so the gate loop
turns that voltage into an input current. The second term is the follower's noise voltage at X,
referred back through gds2 and the gain. The last term is the bias generator's share of the
input noise, because IB flows through M3 into M1 beside the input and also sets the M4 level,
and the overdrive current flows into IN itself. The sources are taken as uncorrelated. M1, M2,
the conveyor mirror and the load are left out.

At tt the model testbench runs three .noise analyses of the whole amplifier at 12 dB and 1 MHz,
with the output at IOUT, IN and X, each in its own deck because ngspice stops on any analysis
that follows a .noise with per-device contributions. Their operating points start from the woken
state of the gain comparison. The devices are grouped by block, and by the hierarchical net
names that Magic gives the extracted core. The testbench fails when the device contributions do
not add up to the analysis total within 0.1 %, or when a group has no noise.

The testbench prints ``noise_pa_rthz`` (the .noise figure of the amplifier, the same as
``noise.input_pa_rthz``), ``noise_estimate_pa_rthz`` and each block's share of the .noise
figure. From the same CI run, at tt:

=====================================  =============
figure                                 pA/rtHz
=====================================  =============
.noise of the amplifier                24.62
model estimate                         25.31
share of the VC1 driver                15.69
share of the bias generator            12.26
share of the VC1 tap                   11.31
share of M3/M4                         7.36
share of M1 and M2                     4.03
share of the follower                  2.61
share of the rest                      2.16
=====================================  =============

The estimate reads 3 % high. Its IN terms are each about 5 % above their shares, because gds1 is
below I1/V(IN), and its follower term is 50 % above, because at 119 mV gds2 is well below I2/V(X).
The noise part adds about 8 s of CPU time at tt and does not run at the other corners.

Linearity
---------

.. begin linearity

Written by ``make linearity`` from the model, with the parameters that the model testbench fitted at tt (extracted core, nominal devices). Columns give the incremental gain at each input, the output current at zero input, and the largest departure of IOUT from the straight line through its values at 0 and 20 uA, in percent of that span.

=====  ======  ======  ======  ======  ======  ===========  =====
code   0 uA    5 uA    10 uA   15 uA   20 uA   pedestal uA  INL %
=====  ======  ======  ======  ======  ======  ===========  =====
0 dB   1.0002  1.0001  1.0000  0.9999  0.9998  15.037       0.004
4 dB   1.5876  1.5888  1.5869  1.5856  1.5849  22.567       0.043
8 dB   2.5161  2.5284  2.5215  2.5158  2.5129  32.692       0.092
12 dB  3.9348  4.0310  4.0188  3.9993  3.9886  44.510       0.100
=====  ======  ======  ======  ======  ======  ===========  =====

Failures: none.

CPU time of the record: 41 s.

.. end linearity

Yield after trim
----------------

The yield record draws the mismatch terms of the model as independent normal deviates about
each corner's fit: the beta ratio and VT difference of M2 against M1, the offsets of the VC1
driver, the shifter and the follower, the conveyor mirror ratio and the ladder ratio VC2/VC1.
Their sigmas start from the spread of the same terms, fitted by the model testbench's block decks
with the kit's mismatch libraries, over a few seeds at tt and 1.2 V, 27 C, about the nominal fit.

A few kit seeds understate the spread that the trim bench finds in the transistors, so the
sigmas are then scaled to the trim bench's own samples (20 at slow_hot and 20 at fast_hot, in
``build/trim_samples``, run by the record when missing). Two observables fix two factors. The
sigma of the chosen trim code sets one factor for the common terms (M1/M2, the VC1 driver,
M3/M4 and the conveyor mirror), and the sigma of e(12 dB) - e(0 dB), the follower offset's
signature, sets another for the follower. The factors interact, so they are set in rounds of
draws until the drawn sigmas meet the transistors' at both corners in the root mean square. The
record fails when the draws at a corner choose a narrower range of trim codes than its transistor
samples.

.. begin yield

Written by ``make yield`` from the model. Each corner's parameters come from the model testbench at that corner (extracted core, nominal devices), and the trim code of each draw is chosen by the trim procedure from the model's 0 and 12 dB gains with the parameters of the same process at 1.2 V and 27 C. 1000 draws a corner, seed 1. Errors are the worst of the four codes at 10 uA, in percent.

Mismatch sigmas: the kit's, fitted over 8 kit samples at tt, then scaled to the spread of 20 transistor samples of the trim bench at slow_hot and fast_hot. The common terms (M1/M2, VC1 driver, M3/M4, conveyor mirror) take one factor (0.88), set by the sigma of the chosen trim code, and the follower offset another (1.05), set by the sigma of e(12 dB) - e(0 dB) at 10 uA. Each factor is the root mean square over the corners of transistor over drawn sigma, in 6 rounds of 400 draws.

=====================  =========  ==============
term                   kit sigma  refitted sigma
=====================  =========  ==============
M2 over M1 beta        0.688 %    0.603 %
M2 minus M1 VT         2.656 mV   2.328 mV
VC1 driver offset      0.276 mV   0.242 mV
M3/M4 offset           0.765 mV   0.670 mV
follower offset        0.406 mV   0.426 mV
conveyor mirror ratio  0.339 %    0.297 %
ladder ratio VC2/VC1   0.075 %    0.075 %
=====================  =========  ==============

========  ===========  ==========  ====  =====  ============  =============
corner    from         trim codes  mean  sigma  e3-e0 mean %  e3-e0 sigma %
========  ===========  ==========  ====  =====  ============  =============
slow_hot  transistors  11 to 25    16.1  3.35   +0.35         0.98
slow_hot  draws        7 to 26     16.4  3.29   +0.58         0.99
fast_hot  transistors  12 to 25    16.8  3.19   -0.08         0.97
fast_hot  draws        8 to 27     17.1  3.26   +0.15         0.97
========  ===========  ==========  ====  =====  ============  =============

=========  ================  =======  =====  =====  =====  ==========
corner     within 2.5 % (%)  worst %  p50 %  p90 %  p99 %  trim codes
=========  ================  =======  =====  =====  =====  ==========
tt         100.0             2.38     0.76   1.35   1.97   8 to 27
slow_cold  100.0             1.98     0.61   1.09   1.70   7 to 26
slow_hot   100.0             2.38     0.67   1.27   1.83   7 to 26
fast_hot   100.0             2.38     0.89   1.43   2.04   8 to 27
fast_cold  99.7              2.71     1.10   1.64   2.29   8 to 27
=========  ================  =======  =====  =====  =====  ==========

Failures: none.

CPU time of the record: 664 s.

.. end yield

With the overdrive current in the bias generator (9c6ce47), the record gives every draw within
2.5 % at tt, slow_cold, slow_hot and fast_hot and 99.7 % of parts at fast_cold (worst 2.71 %).
Its draws choose trim codes 7 to 27, which span the transistor samples' 11 to 25. The common terms
needed 0.88 times the kit sigmas and the follower 1.05 times. At both corners the draws put
e(12 dB) - e(0 dB) 0.23 % above the transistor samples on average, the model's high reading at
12 dB (see Results), so the record's tails at 12 dB read pessimistic. The record judges 10 uA
only; the 8 and 12 uA rows rest on the trim bench.

Limitations
-----------

The block decks and the amplifier deck are separate ngspice runs with different netlists, so under
mismatch they do not draw the same device values. The agreement row is judged on nominal devices,
and a mismatch run of this testbench compares two different samples.

The noise estimate is an estimate: ngspice has no noise in transient, and the figure rests on
.noise at one operating point. The yield record's sigmas rest on 40 transistor samples at two
corners and keep the kit fit's proportions within each group, so its tails are known only
roughly, and its draws are independent normal deviates, while the transistor samples' mean code
and mean e(12 dB) - e(0 dB) differ from the model's nominal ones (see the table of the record).
