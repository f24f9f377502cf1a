Crossings
=========

The five corners of the specification pair slow process with low supply and fast process with
high supply. The ranges also allow the other pairings, and the passives may sit at the opposite
end from the transistors. Each block's shortest bench was run once at four such crossings, outside
CI, on the extracted core with the other blocks as schematic and without mismatch, by
``python3 tools/crossings.py -j 4 function ota_dc offset loop_vc1 loop_ibias startup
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
crossing (36 runs, none failed). The trim bench was not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Rows
   * - slow_cold_high
     - function
     - function_typical: met, 0.807963 % (at most 12) at slow_cold_high; function: met, 0.807963 % (at most 12) at slow_cold_high
   * - slow_cold_high
     - ota_dc
     - ota_gain: met, 82.0694 dB (at least 66) at slow_cold_high
   * - slow_cold_high
     - offset
     - follower_offset_nominal: met, 0.0133801 mV (at most 0.3) at slow_cold_high
   * - slow_cold_high
     - loop_vc1
     - pm_vc1: met, 74.5991 deg (at least 45) at slow_cold_high
   * - slow_cold_high
     - loop_ibias
     - pm_ibias: met, 78.379 deg (at least 45) at slow_cold_high; gm_ibias: met, 9.35207 dB (at least 6) at slow_cold_high
   * - slow_cold_high
     - startup
     - startup: met, 14.7342 uA (at least 1) at slow_cold_high; input_clamp_peak: met, 0.421003 V (at most 0.6) at slow_cold_high
   * - slow_cold_high
     - shifter_booster
     - booster_overshoot: met, 4.04802 % (at most 10) at slow_cold_high
   * - slow_cold_high
     - wakeup
     - wakeup: met, 0.59266 us (at most 2) at slow_cold_high; wakeup_ready_once: met, 1 (at least 1, at most 1) at slow_cold_high; wakeup_ready_once_cold: met, 1 (at least 1, at most 1) at slow_cold_high; wakeup_cold: met, 0.750056 us (at most 2) at slow_cold_high; wakeup_target: met, 0.59266 us (at most 1.5) at slow_cold_high
   * - slow_cold_high
     - window
     - window_ota_margin: met, 168.711 mV (at least 100) at slow_cold_high; window_follower_gain: met, 88.0018 dB (at least 66) at slow_cold_high; window_m2_margin: met, 134.464 mV (at least 30) at slow_cold_high; window_g_headroom: met, 350.82 mV (at least 0) at slow_cold_high
   * - fast_hot_low
     - function
     - function_typical: met, 2.95285 % (at most 12) at fast_hot_low; function: met, 2.95285 % (at most 12) at fast_hot_low
   * - fast_hot_low
     - ota_dc
     - ota_gain: met, 73.6839 dB (at least 66) at fast_hot_low
   * - fast_hot_low
     - offset
     - follower_offset_nominal: met, 0.104395 mV (at most 0.3) at fast_hot_low
   * - fast_hot_low
     - loop_vc1
     - pm_vc1: met, 73.9904 deg (at least 45) at fast_hot_low
   * - fast_hot_low
     - loop_ibias
     - pm_ibias: met, 71.8631 deg (at least 45) at fast_hot_low; gm_ibias: met, 8.82017 dB (at least 6) at fast_hot_low
   * - fast_hot_low
     - startup
     - startup: met, 8.27749 uA (at least 1) at fast_hot_low; input_clamp_peak: met, 0.291213 V (at most 0.6) at fast_hot_low
   * - fast_hot_low
     - shifter_booster
     - booster_overshoot: met, 5.3029 % (at most 10) at fast_hot_low
   * - fast_hot_low
     - wakeup
     - wakeup: met, 0.999961 us (at most 2) at fast_hot_low; wakeup_ready_once: met, 1 (at least 1, at most 1) at fast_hot_low; wakeup_ready_once_cold: met, 1 (at least 1, at most 1) at fast_hot_low; wakeup_cold: met, 1.08146 us (at most 2) at fast_hot_low; wakeup_target: met, 0.999961 us (at most 1.5) at fast_hot_low
   * - fast_hot_low
     - window
     - window_ota_margin: met, 113.42 mV (at least 100) at fast_hot_low; window_follower_gain: met, 73.3089 dB (at least 66) at fast_hot_low; window_m2_margin: met, 197.816 mV (at least 30) at fast_hot_low; window_g_headroom: met, 157.573 mV (at least 0) at fast_hot_low
   * - slow_mos_bcs
     - function
     - function_typical: met, 2.34826 % (at most 12) at slow_mos_bcs; function: met, 2.34826 % (at most 12) at slow_mos_bcs
   * - slow_mos_bcs
     - ota_dc
     - ota_gain: met, 73.0204 dB (at least 66) at slow_mos_bcs
   * - slow_mos_bcs
     - offset
     - follower_offset_nominal: met, 0.0650366 mV (at most 0.3) at slow_mos_bcs
   * - slow_mos_bcs
     - loop_vc1
     - pm_vc1: met, 73.3048 deg (at least 45) at slow_mos_bcs
   * - slow_mos_bcs
     - loop_ibias
     - pm_ibias: met, 73.5829 deg (at least 45) at slow_mos_bcs; gm_ibias: met, 9.05651 dB (at least 6) at slow_mos_bcs
   * - slow_mos_bcs
     - startup
     - startup: met, 7.54182 uA (at least 1) at slow_mos_bcs; input_clamp_peak: met, 0.379454 V (at most 0.6) at slow_mos_bcs
   * - slow_mos_bcs
     - shifter_booster
     - booster_overshoot: met, 5.1748 % (at most 10) at slow_mos_bcs
   * - slow_mos_bcs
     - wakeup
     - wakeup: met, 1.07833 us (at most 2) at slow_mos_bcs; wakeup_ready_once: met, 1 (at least 1, at most 1) at slow_mos_bcs; wakeup_ready_once_cold: met, 1 (at least 1, at most 1) at slow_mos_bcs; wakeup_cold: met, 1.27037 us (at most 2) at slow_mos_bcs; wakeup_target: met, 1.07833 us (at most 1.5) at slow_mos_bcs
   * - slow_mos_bcs
     - window
     - window_ota_margin: met, 139.538 mV (at least 100) at slow_mos_bcs; window_follower_gain: met, 72.3251 dB (at least 66) at slow_mos_bcs; window_m2_margin: met, 198.486 mV (at least 30) at slow_mos_bcs; window_g_headroom: met, 55.0699 mV (at least 0) at slow_mos_bcs
   * - fast_mos_wcs
     - function
     - function_typical: met, 1.67712 % (at most 12) at fast_mos_wcs; function: met, 1.67712 % (at most 12) at fast_mos_wcs
   * - fast_mos_wcs
     - ota_dc
     - ota_gain: met, 87.0308 dB (at least 66) at fast_mos_wcs
   * - fast_mos_wcs
     - offset
     - follower_offset_nominal: met, 0.021501 mV (at most 0.3) at fast_mos_wcs
   * - fast_mos_wcs
     - loop_vc1
     - pm_vc1: met, 74.2478 deg (at least 45) at fast_mos_wcs
   * - fast_mos_wcs
     - loop_ibias
     - pm_ibias: met, 77.6266 deg (at least 45) at fast_mos_wcs; gm_ibias: met, 9.36299 dB (at least 6) at fast_mos_wcs
   * - fast_mos_wcs
     - startup
     - startup: met, 15.7849 uA (at least 1) at fast_mos_wcs; input_clamp_peak: met, 0.331406 V (at most 0.6) at fast_mos_wcs
   * - fast_mos_wcs
     - shifter_booster
     - booster_overshoot: met, 4.18159 % (at most 10) at fast_mos_wcs
   * - fast_mos_wcs
     - wakeup
     - wakeup: met, 0.553938 us (at most 2) at fast_mos_wcs; wakeup_ready_once: met, 1 (at least 1, at most 1) at fast_mos_wcs; wakeup_ready_once_cold: met, 1 (at least 1, at most 1) at fast_mos_wcs; wakeup_cold: met, 0.670204 us (at most 2) at fast_mos_wcs; wakeup_target: met, 0.553938 us (at most 1.5) at fast_mos_wcs
   * - fast_mos_wcs
     - window
     - window_ota_margin: met, 143.744 mV (at least 100) at fast_mos_wcs; window_follower_gain: met, 88.077 dB (at least 66) at fast_mos_wcs; window_m2_margin: met, 135.909 mV (at least 30) at fast_mos_wcs; window_g_headroom: met, 450.992 mV (at least 0) at fast_mos_wcs
