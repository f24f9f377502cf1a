Design review findings
======================

Each finding of the design review of the plan is listed with its failing case, its severity, the
fix taken and the testbench or run that covers it. The benches named here are those of
``signoff/tayvo.toml``; a bench covers a finding only at the corners and samples it is run at.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - The 12 dB overdrive window spans 3.2 to 3.8:1 with a constant-gm IB, so G at slow_hot,
       12 uA and tap 109 lies above the headroom a cascoded IB source leaves at 1.08 V.
     - fatal
     - IB tracks the M1/M2 beta and is 10 to 15 uA; the IB source works with 0.2 V across it; M1/M2
       were sized from a sweep of the window before the other blocks.
     - ``window`` (G headroom, M2 triode margin, Mx gate) at every corner; ``thd`` and
       ``function`` at every corner.
   * - R2
     - On power-down release or a supply ramp nothing sinks the photodiode current while G is low,
       so IN rises past the device rating and G overshoots.
     - serious
     - PDI is held high until the bias is ready, and while PDI is high G is pulled to VDD so M1
       sinks the photodiode current.
     - ``wakeup`` and ``startup`` print ``vin_peak_v``; ``startup`` ramps the supply with 12 uA in.
   * - R3
     - The VC2 tap resistance and the follower's input capacitance put a pole and zero into the
       follower loop and the bandwidth falls near 7 MHz.
     - fatal
     - Ladder at about 6 uA with MIM bypass on VC2 and VC1.
     - ``ac`` and ``loop_follower`` with the real ladder, tree and bypass on Y, every corner.
   * - R4
     - Separate IB and IB4 sources mismatch, and the VGS3 - VGS4 error drifts with temperature.
     - serious
     - IB and IB4 come from one common-centroid cascoded pair; M3 and M4 in weak inversion.
     - ``trim`` over 20 samples at every corner.
   * - R5
     - The gate-loop phase margin falls with the input current, most in the dark.
     - serious
     - Margin taken at 8, 10 and 12 uA and every code; the dark case printed.
     - ``loop_gate`` (``pm_deg`` worst case, ``pm_dark_deg``).
   * - R6
     - The gain-error budget missed the gate-loop error, the follower's finite gain and the larger
       half step at tap 109.
     - serious
     - Cascoded M3 with gm3 R_G near 1e4, follower OTA gain of 66 dB or more, budget rewritten.
     - ``trim`` at every corner, 20 samples.
   * - R7
     - Follower offset counted only the input pair; the folded-cascode sinks add about 0.6 mV sigma.
     - serious
     - Offset budgeted over every OTA device; rppd-degenerated sinks.
     - ``offset`` over 20 samples at every corner.
   * - R8
     - Long, wide NMOS parked across the supply leak 0.6 to 2.4 uA at fast_hot.
     - serious
     - Every branch is cut by a short-channel switch.
     - ``powerdown`` at fast_hot.
   * - R9
     - Wake-up timed to the same run's final value passes a stuck circuit.
     - serious
     - Wake-up is timed to IOUT before power-down and fails if it never gets there; start-up
       reports the lower IB of a supply ramp and a release.
     - ``wakeup`` and ``startup``.
   * - R10
     - Kind models simulates the schematic of a cell with no layout key, and runs no DRC or LVS.
     - serious
     - The core gets its layout key with C extraction and a kind-analog configuration once drawn.
     - Not built yet: listed in ``signoff/pending`` as ``core_layout``.
   * - R11
     - 192 operating points from scratch per trim sample take 40 to 190 s each.
     - serious
     - One ngspice session per sample driven by the trim procedure, pins stepped by ``alter``,
       two-point DC sweeps of IN.
     - ``trim``; the CI time is printed by ``.ci/run``.
   * - R12
     - Gate-loop UGF near 18 MHz with M3 in moderate inversion leaves the bandwidth near 10 MHz.
     - serious
     - M3 in weak inversion (W/L = 20), follower UGF of 40 MHz or more.
     - ``ac`` at slow_hot; ``loop_gate`` prints the UGF.
   * - R13
     - The follower margin is worst at fast_cold and 12 dB, where the loop gain is highest.
     - serious
     - Compensation set for that case.
     - ``loop_follower`` at every corner and code.
   * - R14
     - The Mx gate needs about 0.8 V at slow_hot, 12 dB, 12 uA, above the OTA output range.
     - serious
     - OTA output range 0.3 to 0.8 V at 1.08 V.
     - ``window`` prints ``mx_gate_v`` and ``ota_margin_mv``.

Second review
-------------

Three more cases were found by reading the plan. Each was checked by the shortest simulation that
shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - A 30 mV triode margin leaves M2's drain end in moderate inversion at fast_cold and 8 uA, so
       the 12 dB gain falls several percent below VC2/VC1 while 0 dB does not, and trim only halves
       the spread. The gain was tested only near 10 uA.
     - serious
     - M1/M2 narrowed to W/L = 7 for more overdrive inside the G headroom; VC2 taps centred per
       code; the trimmed gain is now also held at 8 and 12 uA.
     - ``trim`` prints ``error_8ua_pct`` and ``error_12ua_pct``, held to 2.5 % by the project's rows
       ``gain_error_trimmed_8ua`` and ``gain_error_trimmed_12ua`` at every corner over 20 samples.
   * - S2
     - The bias waits for PDI and the ladder, while both wait for the bias, so the joined amplifier
       never wakes.
     - fatal
     - ibias and the ladder are switched by PD directly, ibias takes a ladder tap (VTAP) and gives
       RDY, and pdctl forms PDI from PD and RDY.
     - ``wakeup`` and ``startup`` on the whole amplifier.
   * - S3
     - The M3c gain booster is a feedback amplifier whose stability no bench shows.
     - serious
     - M3c is a plain cascode biased by a stacked diode (M4c), so the shifter has no booster. The
       shunt loop inside ibias that holds its reference source at VTAP is a feedback amplifier with
       no break port yet.
     - The ibias loop has no phase-margin bench yet: listed in ``signoff/pending``.
