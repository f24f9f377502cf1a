Follower offset
===============

The conveyor's follower is the folded-cascode OTA of ``spice/ota.spice`` closed through Mx, so
X follows Y up to the OTA's input offset. Trim takes out the offset's share of the gain at one
code, but the share scales with 1/VC2, so what is left differs from code to code. Every OTA
device that carries signal current adds to it: the input pair directly, and the sinks, loads and
boosters through their current mismatch divided by the input pair's gm. The same cell drives VC1
(``spice/vc1drv.spice``), where its offset moves every code alike, so trim takes it out at the
trim point.

Split by device pair
--------------------

``benches/offset_split.py`` takes a run folder that signoff wrote for the ``core_offset``
testbench (the core alone, extracted, with ideal bias and ladder levels) and runs that deck with
the PDK's mismatch switched off (``mm_ok=0``) on every device but one pair. The pairs are found in
the extracted netlist by their nets, and their gate or resistor area is checked against the
schematic. Each pair gets 40 seeds, the operating point of a run without mismatch is the
nodeset of every sample, and the offset is read at code 0 (code 3 differs by less than 2 %). A
corner is split with::

    signoff sim signoff/core.toml core_offset --corner tt --samples 2 --out build/RUN
    python3 benches/offset_split.py build/RUN/spec/core_offset/tt_sample_1 --samples 40 \
        --out build/split_NAME --jobs 2

which writes ``split.csv`` in the output folder and takes about 2.5 minutes a corner on two
cores.

The draws of a seed change with the set of devices that have mismatch, so the pairs' runs and the
run with every device varied (``all``) are separate samples. Their root sum of squares and the
``all`` sigma are two estimates of the same figure, each good to about 11 %. The ``core_offset``
testbench with 200 samples at tt is the reference for the totals below.

Original sizes
~~~~~~~~~~~~~~

Extracted core of a6943e9, runs ``build/split_base_tt``, ``build/split_base_slow_hot`` and
``build/split_base_fast_hot`` (40 seeds per pair).

.. list-table:: Offset sigma by pair, original sizes (mV, share of the summed variance)
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Pair
     - tt
     - share
     - slow_hot
     - share
     - fast_hot
     - share
   * - input pair XIA/XIB
     - 0.287
     - 55 %
     - 0.287
     - 48 %
     - 0.286
     - 46 %
   * - sinks XNA/XNB
     - 0.201
     - 27 %
     - 0.243
     - 34 %
     - 0.243
     - 33 %
   * - loads XLA/XLB
     - 0.138
     - 13 %
     - 0.143
     - 12 %
     - 0.142
     - 11 %
   * - degeneration XRA/XRB
     - 0.069
     - 3 %
     - 0.059
     - 2 %
     - 0.058
     - 2 %
   * - boosters XBA/XBB
     - 0.063
     - 3 %
     - 0.078
     - 4 %
     - 0.114
     - 7 %
   * - booster sources XPA/XPB
     - 0.022
     - 0 %
     - 0.031
     - 1 %
     - 0.045
     - 1 %
   * - load cascodes XKA/XKB
     - 0.002
     - 0 %
     - 0.012
     - 0 %
     - 0.009
     - 0 %
   * - cascodes XCA/XCB
     - 0.002
     - 0 %
     - 0.002
     - 0 %
     - 0.004
     - 0 %
   * - OTA bias and every other core device
     - 0.000
     - 0 %
     - 0.001
     - 0 %
     - 0.003
     - 0 %
   * - root sum of squares
     - 0.389
     -
     - 0.415
     -
     - 0.424
     -
   * - all devices, same 40 seeds
     - 0.365
     -
     - 0.392
     -
     - 0.403
     -

The sinks come close to the input pair because their degeneration is light (gm R of 0.8 at tt
and 0.5 at fast_hot), so their effective gm is 0.8 to 0.96 of the input pair's. The boosters
grow when hot, where the sinks sit at the edge of saturation (VDS 147 mV against a VDSAT of
148 mV at fast_hot, schematic operating point) and pass a booster's offset on to the fold node
current. The ``core_offset`` testbench with 200 samples at tt (``build/base_core_offset_tt_s200``)
gives 0.423 mV sigma and a worst sample of 1.42 mV, against the core row's 1.5 mV.

Sizes now
~~~~~~~~~

No headroom was left for more degeneration or a longer sink or load at the same width: at
fast_hot the sinks and loads were both at the edge of saturation, and the window testbench had
1 mV over its 100 mV cascode margin. So each pair got more area at the same or a higher W/L, and
the compensation took up what that cost.

.. list-table:: Size changes
   :header-rows: 1
   :widths: 30 22 22 26

   * - Devices
     - Before
     - Now
     - Area per device
   * - input pair XIA/XIB
     - 100/1 um, 10 fingers
     - 150/1 um, 20 fingers
     - 100 to 150 um2
   * - sinks XNA/XNB
     - 90/4.4 um
     - 180/6.2 um
     - 396 to 1,116 um2
   * - loads XLA/XLB
     - 48/3 um
     - 68/4.25 um
     - 144 to 289 um2
   * - sink bias XQG, XNG, XRG
     - 2.8 uA, one fifth of a sink
     - 5.6 uA, two fifths of a sink
     -
   * - cascode bias XNP, XRS
     - 18/4.4 um
     - 36/6.2 um, one fifth of a sink
     -
   * - compensation XCC
     - 14 by 14 um
     - 15 by 15 um
     -

The split of the new sizes comes from the extracted core of ac750cb (runs ``build/split_b3_tt``,
``build/split_b3_slow_hot`` and ``build/split_b3_fast_hot``, 40 seeds per pair).

.. list-table:: Offset sigma by pair, new sizes (mV, share of the summed variance)
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Pair
     - tt
     - share
     - slow_hot
     - share
     - fast_hot
     - share
   * - input pair XIA/XIB
     - 0.230
     - 66 %
     - 0.231
     - 60 %
     - 0.230
     - 55 %
   * - sinks XNA/XNB
     - 0.102
     - 13 %
     - 0.128
     - 19 %
     - 0.130
     - 18 %
   * - loads XLA/XLB
     - 0.094
     - 11 %
     - 0.100
     - 11 %
     - 0.104
     - 11 %
   * - degeneration XRA/XRB
     - 0.068
     - 6 %
     - 0.060
     - 4 %
     - 0.061
     - 4 %
   * - boosters XBA/XBB
     - 0.053
     - 4 %
     - 0.069
     - 5 %
     - 0.100
     - 10 %
   * - booster sources XPA/XPB
     - 0.019
     - 0 %
     - 0.027
     - 1 %
     - 0.040
     - 2 %
   * - load cascodes, cascodes, bias and the rest
     - 0.002
     - 0 %
     - 0.012
     - 0 %
     - 0.011
     - 0 %
   * - root sum of squares
     - 0.282
     -
     - 0.298
     -
     - 0.310
     -
   * - all devices, same 40 seeds
     - 0.330
     -
     - 0.351
     -
     - 0.373
     -

The ``core_offset`` testbench with 200 samples at tt (``build/b3_core_offset_tt_s200``) gives
0.313 mV sigma and a worst sample of 0.87 mV, 26 % below the original sizes. The row's own 20
samples (``signoff run signoff/core.toml``, after the Metal1 fix of the tie bars, which adds
supply capacitance only) give sigmas of 0.32, 0.31, 0.34, 0.35 and 0.31 mV at tt, slow_cold,
slow_hot, fast_hot and fast_cold, and a worst sample of 0.88 mV at fast_hot. Before, the same
20 seeds gave 0.335, 0.354 and 0.366 mV at tt, slow_hot and fast_hot. Those 20 seeds sit high on
the new netlist, which the 200-sample run shows.

The input pair is now two thirds of the variance. A 200 um2 pair with a 0.39 pF XCC brought the
sum to 0.27 mV at fast_hot, but left the follower 9.1 dB of gain margin at fast_cold, 12 dB (the
loop gain crosses unity near 35 MHz and -180 degrees near 124 MHz). A booster of four times the
area, to thin its share, cost the booster loop its margin. Both are recorded in Design
failures, section Follower offset.

Checks of the new sizes
-----------------------

Every figure is from ``signoff sim signoff/tayvo.toml BENCH --corner C --samples 0`` on the
extracted core (the other blocks from their schematics), runs ``build/b3_BENCH_CORNER``, against
``build/base_BENCH_CORNER`` or the README's CI figures of the original sizes.

.. list-table:: Follower and OTA figures, original sizes and now
   :header-rows: 1
   :widths: 40 14 16 16 14

   * - Figure
     - Corner
     - Before
     - Now
     - Row
   * - pm_follower_design (deg)
     - fast_hot
     - 55.28
     - 60.19
     - 55 or more
   * - pm_follower_design (deg)
     - fast_cold
     - 56.06
     - 64.19
     - 55 or more
   * - follower gain margin, worst code (dB)
     - fast_cold
     - 12.2
     - 11.0
     - none
   * - bandwidth (MHz)
     - slow_hot
     - 12.18
     - 11.32
     - 10 or more
   * - window_ota_margin (mV)
     - fast_hot
     - 100.97
     - 100.53
     - 100 or more
   * - window_ota_margin (mV)
     - slow_cold
     - 105.42
     - 102.72
     - 100 or more
   * - ota_gain (dB)
     - slow_hot
     - 76.36
     - 77.04
     - 66 or more
   * - OTA sink margin at 30 mV input (mV)
     - fast_hot
     - 2.3
     - 5.9
     - none
   * - OTA supply current (uA)
     - tt
     - 48.3
     - 51.6
     - none
   * - follower_offset_nominal (mV)
     - fast_hot
     - 0.119
     - 0.114
     - 0.3 or less
   * - pm_vc1 (deg)
     - fast_cold
     - 70.95
     - 62.39
     - 45 or more
   * - wakeup (us)
     - slow_hot
     - 1.123
     - 1.066
     - 2 or less
   * - wakeup_cold (us)
     - fast_hot
     - 1.061
     - 1.149
     - 2 or less
   * - supply_dip (us)
     - slow_hot
     - 1.16
     - 1.38
     - 2 or less
   * - powerdown_current (uA)
     - fast_hot
     - 0.738
     - 0.748
     - 1 or less
   * - supply_current (uA)
     - tt
     - 350.3
     - 355.7
     - 400 or less

The gain margin is no project measurement. It was read once from the data of the loop_follower
runs above, with the Tian formula of ``tayvo/measure.py``, at the first -180 degree crossing above
the unity-gain frequency, worst of the four codes.

Trim testbench
--------------

The trim testbench ran at tt with 20 samples on the extracted core, with the original sizes
(``build/base_trim_tt``) and the new ones (``build/final_trim_tt``). The spread of e(k) - e(0)
after trim at 10 uA went from 0.43, 0.75 and 0.98 % sigma to 0.41, 0.70 and 0.92 % for codes 1
to 3. These are the 20 seeds whose core offset sigma fell only from 0.335 to 0.320 mV, so they
show little of the 26 % that 200 samples show. The worst trimmed errors were 1.34, 2.40 and
1.82 % before and 1.19, 2.46 and 1.86 % now at 10, 8 and 12 uA, so the 8 uA row sits 0.04 %
under its limit at tt sample 3.

The new sizes were also run at slow_hot and fast_hot (20 samples, ``build/final_trim_CORNER``),
and the original ones at fast_hot (``build/base_trim_fast_hot``).

.. list-table:: Trim testbench, 20 samples, extracted core
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - fast_hot before
     - fast_hot now
     - slow_hot now
     - tt now
   * - e(k) - e(0) sigma, codes 1 to 3 (%)
     - 0.46, 0.77, 0.99
     - 0.43, 0.73, 0.95
     - 0.42, 0.71, 0.91
     - 0.41, 0.70, 0.92
   * - worst trimmed error at 10 uA (%)
     - 2.16
     - 2.38
     - 1.85
     - 1.19
   * - worst at 8 uA (%)
     - 2.27
     - 2.27
     - 1.72
     - 2.46
   * - worst at 12 uA (%)
     - 2.62 (1 of 20 over)
     - 3.21 (1 of 20 over)
     - 2.32
     - 1.86
   * - mean e(0) at 10 uA (%)
     - 0.64
     - 0.92
     -
     - 0.01

At fast_hot the 12 uA row misses in one sample either way (it is on the pending list). Sample 18
of the new sizes has every code 1.4 to 1.7 % high, the common drift of the VC1 path, and the
mean e(0) rose by 0.28 % against a sample sigma of 0.72 %. The drift testbench with nominal
devices at fast_hot (``build/final_drift_fast_hot`` and ``build/base_drift_fast_hot``) gives the
same terms for both sizes (VC1 driver -78.8 against -80.5 uV, follower 113.6 against 118.6 uV at
code 0), so the rise is not a nominal shift. Whether it is the draw of these seeds or a larger
mismatch drift of the VC1 driver is not settled; the drift testbench with mismatch samples at
fast_hot would tell.

Not run for the new sizes: the trim testbench at slow_cold and fast_cold, loop_vc1 at slow_cold
and fast_hot, noise, thd and function away from tt, the model testbench, the drift testbench with
mismatch samples, and the split at slow_cold and fast_cold.
