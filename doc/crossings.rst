Crossings
=========

The five corners of the specification pair slow process with low supply and fast process with
high supply. The ranges also allow the other pairings, and the passives may sit at the opposite
end from the transistors. Each block's shortest bench was run once at four such crossings, outside
CI, on 9c6ce47 with the extracted core and the other blocks as schematic and without mismatch, by
``python3 tools/crossings.py -j 8 function ota_dc offset loop_vc1 loop_ibias startup
shifter_booster wakeup window`` (it writes a configuration with the crossing corners under
``build/crossings`` and runs ``signoff sim`` on each bench and crossing).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - rppd, cmim
   * - slow_cold_high
     - ss
     - 1.32 V
     - -10 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 100 C
     - bcs
   * - slow_mos_bcs
     - ss
     - 1.08 V
     - 100 C
     - bcs
   * - fast_mos_wcs
     - ff
     - 1.32 V
     - -10 C
     - wcs

The benches stand for the blocks as follows: ``function`` for the whole amplifier, ``ota_dc`` for
the OTA, ``offset`` for the conveyor, ``loop_vc1`` for the VC1 driver, ``loop_ibias`` and
``startup`` for ibias, ``shifter_booster`` for the shifter, ``wakeup`` for pdctl and the ladder,
and ``window`` for the mirror's overdrive window. Every row these benches print was met at every
crossing (36 runs, none failed). The trim bench, which needs mismatch samples, is covered in its
own section below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Rows
   * - slow_cold_high
     - function
     - function_typical: met, 0.341833 % (at most 12) at slow_cold_high; function: met, 0.341833 % (at most 12) at slow_cold_high
   * - slow_cold_high
     - ota_dc
     - ota_gain: met, 83.3768 dB (at least 66) at slow_cold_high
   * - slow_cold_high
     - offset
     - follower_offset_nominal: met, 0.0106791 mV (at most 0.3) at slow_cold_high
   * - slow_cold_high
     - loop_vc1
     - pm_vc1: met, 67.2264 deg (at least 45) at slow_cold_high
   * - slow_cold_high
     - loop_ibias
     - pm_ibias: met, 78.7259 deg (at least 45) at slow_cold_high; gm_ibias: met, 9.48703 dB (at least 6) at slow_cold_high
   * - slow_cold_high
     - startup
     - startup: met, 15.4011 uA (at least 1) at slow_cold_high; input_clamp_peak: met, 0.420779 V (at most 0.6) at slow_cold_high
   * - slow_cold_high
     - shifter_booster
     - booster_overshoot: met, 4.04802 % (at most 10) at slow_cold_high
   * - slow_cold_high
     - wakeup
     - wakeup: met, 0.729004 us (at most 2) at slow_cold_high; wakeup_ready_once: met, 1 (at least 1, at most 1) at slow_cold_high; wakeup_ready_once_cold: met, 1 (at least 1, at most 1) at slow_cold_high; wakeup_cold: met, 0.943161 us (at most 2) at slow_cold_high; wakeup_target: met, 0.729004 us (at most 1.5) at slow_cold_high
   * - slow_cold_high
     - window
     - window_ota_margin: met, 177.11 mV (at least 100) at slow_cold_high; window_follower_gain: met, 89.3637 dB (at least 66) at slow_cold_high; window_m2_margin: met, 166.705 mV (at least 30) at slow_cold_high; window_follower_gain_0db: met, 88.4635 dB (at least 66) at slow_cold_high; window_g_headroom: met, 288.871 mV (at least 0) at slow_cold_high
   * - fast_hot_low
     - function
     - function_typical: met, 1.44412 % (at most 12) at fast_hot_low; function: met, 1.44412 % (at most 12) at fast_hot_low
   * - fast_hot_low
     - ota_dc
     - ota_gain: met, 72.2055 dB (at least 66) at fast_hot_low
   * - fast_hot_low
     - offset
     - follower_offset_nominal: met, 0.115394 mV (at most 0.3) at fast_hot_low
   * - fast_hot_low
     - loop_vc1
     - pm_vc1: met, 66.7181 deg (at least 45) at fast_hot_low
   * - fast_hot_low
     - loop_ibias
     - pm_ibias: met, 72.228 deg (at least 45) at fast_hot_low; gm_ibias: met, 8.96981 dB (at least 6) at fast_hot_low
   * - fast_hot_low
     - startup
     - startup: met, 8.62239 uA (at least 1) at fast_hot_low; input_clamp_peak: met, 0.290402 V (at most 0.6) at fast_hot_low
   * - fast_hot_low
     - shifter_booster
     - booster_overshoot: met, 5.3029 % (at most 10) at fast_hot_low
   * - fast_hot_low
     - wakeup
     - wakeup: met, 0.959608 us (at most 2) at fast_hot_low; wakeup_ready_once: met, 1 (at least 1, at most 1) at fast_hot_low; wakeup_ready_once_cold: met, 1 (at least 1, at most 1) at fast_hot_low; wakeup_cold: met, 1.11158 us (at most 2) at fast_hot_low; wakeup_target: met, 0.959608 us (at most 1.5) at fast_hot_low
   * - fast_hot_low
     - window
     - window_ota_margin: met, 118.853 mV (at least 100) at fast_hot_low; window_follower_gain: met, 72.3744 dB (at least 66) at fast_hot_low; window_m2_margin: met, 217.1 mV (at least 30) at fast_hot_low; window_follower_gain_0db: met, 67.8564 dB (at least 66) at fast_hot_low; window_g_headroom: met, 121.683 mV (at least 0) at fast_hot_low
   * - slow_mos_bcs
     - function
     - function_typical: met, 0.429825 % (at most 12) at slow_mos_bcs; function: met, 0.429825 % (at most 12) at slow_mos_bcs
   * - slow_mos_bcs
     - ota_dc
     - ota_gain: met, 71.4693 dB (at least 66) at slow_mos_bcs
   * - slow_mos_bcs
     - offset
     - follower_offset_nominal: met, 0.0710529 mV (at most 0.3) at slow_mos_bcs
   * - slow_mos_bcs
     - loop_vc1
     - pm_vc1: met, 65.5389 deg (at least 45) at slow_mos_bcs
   * - slow_mos_bcs
     - loop_ibias
     - pm_ibias: met, 73.8682 deg (at least 45) at slow_mos_bcs; gm_ibias: met, 9.20148 dB (at least 6) at slow_mos_bcs
   * - slow_mos_bcs
     - startup
     - startup: met, 7.84214 uA (at least 1) at slow_mos_bcs; input_clamp_peak: met, 0.379037 V (at most 0.6) at slow_mos_bcs
   * - slow_mos_bcs
     - shifter_booster
     - booster_overshoot: met, 5.1748 % (at most 10) at slow_mos_bcs
   * - slow_mos_bcs
     - wakeup
     - wakeup: met, 1.11292 us (at most 2) at slow_mos_bcs; wakeup_ready_once: met, 1 (at least 1, at most 1) at slow_mos_bcs; wakeup_ready_once_cold: met, 1 (at least 1, at most 1) at slow_mos_bcs; wakeup_cold: met, 1.24147 us (at most 2) at slow_mos_bcs; wakeup_target: met, 1.11292 us (at most 1.5) at slow_mos_bcs
   * - slow_mos_bcs
     - window
     - window_ota_margin: met, 146.685 mV (at least 100) at slow_mos_bcs; window_follower_gain: met, 71.1119 dB (at least 66) at slow_mos_bcs; window_m2_margin: met, 207.566 mV (at least 30) at slow_mos_bcs; window_follower_gain_0db: met, 72.5266 dB (at least 66) at slow_mos_bcs; window_g_headroom: met, 41.4833 mV (at least 0) at slow_mos_bcs
   * - fast_mos_wcs
     - function
     - function_typical: met, 1.76136 % (at most 12) at fast_mos_wcs; function: met, 1.76136 % (at most 12) at fast_mos_wcs
   * - fast_mos_wcs
     - ota_dc
     - ota_gain: met, 88.3901 dB (at least 66) at fast_mos_wcs
   * - fast_mos_wcs
     - offset
     - follower_offset_nominal: met, 0.0163729 mV (at most 0.3) at fast_mos_wcs
   * - fast_mos_wcs
     - loop_vc1
     - pm_vc1: met, 66.87 deg (at least 45) at fast_mos_wcs
   * - fast_mos_wcs
     - loop_ibias
     - pm_ibias: met, 78.0684 deg (at least 45) at fast_mos_wcs; gm_ibias: met, 9.51951 dB (at least 6) at fast_mos_wcs
   * - fast_mos_wcs
     - startup
     - startup: met, 16.6006 uA (at least 1) at fast_mos_wcs; input_clamp_peak: met, 0.331477 V (at most 0.6) at fast_mos_wcs
   * - fast_mos_wcs
     - shifter_booster
     - booster_overshoot: met, 4.18159 % (at most 10) at fast_mos_wcs
   * - fast_mos_wcs
     - wakeup
     - wakeup: met, 0.85415 us (at most 2) at fast_mos_wcs; wakeup_ready_once: met, 1 (at least 1, at most 1) at fast_mos_wcs; wakeup_ready_once_cold: met, 1 (at least 1, at most 1) at fast_mos_wcs; wakeup_cold: met, 0.916178 us (at most 2) at fast_mos_wcs; wakeup_target: met, 0.85415 us (at most 1.5) at fast_mos_wcs
   * - fast_mos_wcs
     - window
     - window_ota_margin: met, 153.652 mV (at least 100) at fast_mos_wcs; window_follower_gain: met, 89.5649 dB (at least 66) at fast_mos_wcs; window_m2_margin: met, 179.023 mV (at least 30) at fast_mos_wcs; window_follower_gain_0db: met, 86.8531 dB (at least 66) at fast_mos_wcs; window_g_headroom: met, 366.753 mV (at least 0) at fast_mos_wcs

Trim bench at the crossings
---------------------------

The trim bench was run with 3 mismatch samples (signoff's fixed-seed samples 1 to 3) at each
crossing, outside CI, on 9c6ce47 with the extracted core and the other blocks as schematic, by
``python3 tools/crossings.py -j 8 --samples 3 trim`` (runs in build/crossings/CROSSING.trim). Every
sample gave a value. At 10 and 8 uA every crossing met the specification's 2.5 %, worst 1.87 % at
10 uA (fast_hot_low sample 3) and 1.72 % at 8 uA (fast_mos_wcs sample 3). Two crossings miss at 12
uA, each at the 12 dB code of sample 3: fast_hot_low with 2.92 % and slow_mos_bcs with 2.69 %. Both
are hot, where the 12 uA row of the five corners misses too. The table gives each code's error,
worst of the three samples with the sample that sets it, as printed by the command above (over:
beyond 2.5 %).

.. list-table::
   :header-rows: 1

   * - Run
     - Samples
     - Codes chosen
     - Input
     - 0 dB
     - 4 dB
     - 8 dB
     - 12 dB
   * - build/crossings/slow_cold_high.trim
     - 3 of 3
     - 12 to 18
     - 8 uA
     - -1.06 % (slow_cold_high sample 3)
     - +0.39 % (slow_cold_high sample 1)
     - -0.17 % (slow_cold_high sample 1)
     - -0.94 % (slow_cold_high sample 1)
   * - build/crossings/slow_cold_high.trim
     - 3 of 3
     - 12 to 18
     - 10 uA
     - -0.94 % (slow_cold_high sample 3)
     - +0.54 % (slow_cold_high sample 1)
     - +0.39 % (slow_cold_high sample 2)
     - +0.33 % (slow_cold_high sample 3)
   * - build/crossings/slow_cold_high.trim
     - 3 of 3
     - 12 to 18
     - 12 uA
     - -0.84 % (slow_cold_high sample 3)
     - +0.68 % (slow_cold_high sample 1)
     - +0.72 % (slow_cold_high sample 3)
     - +1.06 % (slow_cold_high sample 3)
   * - build/crossings/fast_hot_low.trim
     - 3 of 3
     - 13 to 19
     - 8 uA
     - +1.01 % (fast_hot_low sample 1)
     - -0.36 % (fast_hot_low sample 2)
     - -0.89 % (fast_hot_low sample 1)
     - -1.02 % (fast_hot_low sample 1)
   * - build/crossings/fast_hot_low.trim
     - 3 of 3
     - 13 to 19
     - 10 uA
     - +0.89 % (fast_hot_low sample 1)
     - -0.34 % (fast_hot_low sample 2)
     - +0.76 % (fast_hot_low sample 3)
     - +1.87 % (fast_hot_low sample 3)
   * - build/crossings/fast_hot_low.trim
     - 3 of 3
     - 13 to 19
     - 12 uA
     - +0.77 % (fast_hot_low sample 1)
     - +0.35 % (fast_hot_low sample 3)
     - +1.19 % (fast_hot_low sample 3)
     - +2.92 % (fast_hot_low sample 3) (over)
   * - build/crossings/slow_mos_bcs.trim
     - 3 of 3
     - 12 to 18
     - 8 uA
     - +0.82 % (slow_mos_bcs sample 1)
     - -0.67 % (slow_mos_bcs sample 2)
     - -0.94 % (slow_mos_bcs sample 2)
     - -1.43 % (slow_mos_bcs sample 2)
   * - build/crossings/slow_mos_bcs.trim
     - 3 of 3
     - 12 to 18
     - 10 uA
     - +0.83 % (slow_mos_bcs sample 1)
     - +0.68 % (slow_mos_bcs sample 3)
     - +1.15 % (slow_mos_bcs sample 3)
     - +1.60 % (slow_mos_bcs sample 3)
   * - build/crossings/slow_mos_bcs.trim
     - 3 of 3
     - 12 to 18
     - 12 uA
     - +0.81 % (slow_mos_bcs sample 1)
     - +0.85 % (slow_mos_bcs sample 3)
     - +1.55 % (slow_mos_bcs sample 3)
     - +2.69 % (slow_mos_bcs sample 3) (over)
   * - build/crossings/fast_mos_wcs.trim
     - 3 of 3
     - 13 to 19
     - 8 uA
     - -1.72 % (fast_mos_wcs sample 3)
     - -1.09 % (fast_mos_wcs sample 3)
     - -0.30 % (fast_mos_wcs sample 3)
     - +0.72 % (fast_mos_wcs sample 2)
   * - build/crossings/fast_mos_wcs.trim
     - 3 of 3
     - 13 to 19
     - 10 uA
     - -1.71 % (fast_mos_wcs sample 3)
     - -0.92 % (fast_mos_wcs sample 3)
     - +0.33 % (fast_mos_wcs sample 2)
     - +1.40 % (fast_mos_wcs sample 2)
   * - build/crossings/fast_mos_wcs.trim
     - 3 of 3
     - 13 to 19
     - 12 uA
     - -1.70 % (fast_mos_wcs sample 3)
     - -0.75 % (fast_mos_wcs sample 3)
     - +0.66 % (fast_mos_wcs sample 2)
     - +2.00 % (fast_mos_wcs sample 2)

Forty samples
-------------

The trim bench was run once on 40 mismatch samples (signoff's fixed-seed samples 1 to 40, of which
CI draws the first 20) at slow_hot and at fast_hot, outside CI, on b771a21 with the extracted core
and the other blocks as schematic, by ``signoff sim signoff/tayvo.toml trim --corner CORNER
--samples 40 -j 2 --out build/trim40_CORNER``. Every sample gave a value at both corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - At 10 uA
     - At 8 uA
     - At 12 uA
     - Over 2.5 % at 12 uA
     - Codes chosen
     - Mean CPU a sample
   * - slow_hot
     - 1.82 % (sample 24)
     - 1.69 % (sample 1)
     - 2.57 % (sample 24)
     - 1 of 40 (sample 24)
     - 9 to 27
     - 43 s
   * - fast_hot
     - 2.21 % (sample 29)
     - 2.34 % (sample 29)
     - 2.78 % (sample 21)
     - 4 of 40 (samples 2, 21, 34, 39)
     - 10 to 28
     - 43 s

The worst trimmed error of the four codes is given with the sample that sets it. The 12 uA row
misses in five of the 80 samples, four of them outside the 20 that CI draws. The chosen code
comes within 4 codes of its range's end at slow_hot (sample 19, code 27) and within 3 at
fast_hot (sample 19, code 28). Each code's worst error, printed by ``python3 tools/crossings.py
--trim-table build/trim40_slow_hot build/trim40_fast_hot``:

.. list-table::
   :header-rows: 1

   * - Run
     - Samples
     - Codes chosen
     - Input
     - 0 dB
     - 4 dB
     - 8 dB
     - 12 dB
   * - build/trim40_slow_hot
     - 40 of 40
     - 9 to 27
     - 8 uA
     - +1.69 % (slow_hot sample 1)
     - -1.02 % (slow_hot sample 17)
     - -1.07 % (slow_hot sample 27)
     - -1.51 % (slow_hot sample 27)
   * - build/trim40_slow_hot
     - 40 of 40
     - 9 to 27
     - 10 uA
     - +1.73 % (slow_hot sample 1)
     - +1.01 % (slow_hot sample 37)
     - +1.14 % (slow_hot sample 24)
     - +1.82 % (slow_hot sample 24)
   * - build/trim40_slow_hot
     - 40 of 40
     - 9 to 27
     - 12 uA
     - +1.76 % (slow_hot sample 1)
     - +1.19 % (slow_hot sample 37)
     - +1.41 % (slow_hot sample 24)
     - +2.57 % (slow_hot sample 24) (over)
   * - build/trim40_fast_hot
     - 40 of 40
     - 10 to 28
     - 8 uA
     - +2.34 % (fast_hot sample 29)
     - +1.10 % (fast_hot sample 40)
     - -1.79 % (fast_hot sample 8)
     - -2.14 % (fast_hot sample 8)
   * - build/trim40_fast_hot
     - 40 of 40
     - 10 to 28
     - 10 uA
     - +2.21 % (fast_hot sample 29)
     - +1.09 % (fast_hot sample 29)
     - -1.39 % (fast_hot sample 8)
     - +1.94 % (fast_hot sample 21)
   * - build/trim40_fast_hot
     - 40 of 40
     - 10 to 28
     - 12 uA
     - +2.10 % (fast_hot sample 27)
     - +1.10 % (fast_hot sample 29)
     - +1.28 % (fast_hot sample 34)
     - +2.78 % (fast_hot sample 21) (over)

The state check allows G to differ from its woken value by 2 mV plus G's travel over the wake's
last 0.2 us, and a wake that travels more than 10 mV there carries on for up to three more stops
of 0.4 us. Read from the node and waveform files of these runs, the largest difference of G was
2.07 mV (slow_hot sample 21, untrimmed step, 5.7 mV of travel), which the former fixed 2 mV
agreement would have refused. The untrimmed step travelled more than 10 mV in one sample at
slow_hot (sample 19, 13.9 mV, from code 27) and in nine at fast_hot (10.0 to 11.8 mV), and each
settled within one more stop (sample 19: G 0.0 mV from its operating point at slow_hot, 0.3 mV at
fast_hot). A first slow_hot run without the longer settle (build/trim40_slow_hot_first, on
ebd6e22) refused sample 19, and its other 39 samples gave the same codes and errors within
0.002 percentage points.
