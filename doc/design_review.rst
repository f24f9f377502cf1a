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
     - Margin taken at 8 and 12 uA and the dark case, at codes 0 and 3. The 16 cases of 8, 10 and
       12 uA, dark and every code showed the margin falling monotonically towards low input and
       high code at all five corners (schematic), so the ends stand for the rest.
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
     - ``window`` prints ``mx_gate_low_v``, ``mx_gate_high_v`` and ``ota_margin_mv``.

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
     - M3c was first a plain cascode biased by a stacked diode (M4c). A booster came back with D7,
       and its step response is shown. The shunt loop inside ibias that holds its reference
       source at VTAP has a break port.
     - ``shifter_booster`` (``booster_overshoot``) and ``loop_ibias`` (``pm_ibias``,
       ``gm_ibias``) at every corner.

Review of the first whole circuit
---------------------------------

The first whole circuit was read block by block and its benches run at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - D1
     - Wake-up took 2.1 to 3.6 us against 2 us: OTA and bias gate nodes recharged from small
       currents, and IB4 charged S before the VC1 driver could sink it.
     - serious
     - OTA bias nodes keep their charge through power-down; the bias mirror units and cascodes
       were shrunk so PB and PC settle within about 0.2 us, with a kick while the start-up
       injects. IB4
       reaches S when PDI falls, because an added hold delayed the wake more than the excursion
       of S it avoided.
     - ``wakeup`` at every corner (1.5 us design target as a stretch row, ``wakeup_cold`` for the
       first wake after power-up); ``make wakeup-plot`` draws V(IN), V(S) and IOUT at slow_hot.
   * - D2
     - Follower offset of 2.31 mV at fast_hot and 0 dB: the fold node sat at a fixed level that
       did not follow VDSAT, so the sinks left saturation and the OTA gain collapsed at low input
       level and high temperature.
     - serious
     - Gain-boosted NMOS cascodes hold each fold node at the VGS of a small booster, which follows
       the NMOS threshold as the Mx gate does. Wider PMOS cascodes raise the top of the output range
       at 1.08 V, and wider Mx and shunt devices keep both OTA outputs 0.1 V inside it at 12 dB
       (at 0 dB and fast_hot the Mx gate is 66 mV outside, with 66.0 dB in place). The 66 dB
       range moves with the threshold (0.375 to 0.825 V at slow_cold, 0.325 to 0.775 V at
       slow_hot); it covers 0.4 to 0.7 V at every corner, where both OTAs sit in place, and in
       place the follower gain is 75 to 87 dB over the 12 dB window.
     - ``ota_gain`` on ``ota_dc`` (lowest gain at 30 mV input over a 0.4 to 0.7 V output),
       ``window_ota_margin``, ``window_follower_gain`` and ``follower_offset_nominal`` at every
       corner; ``follower_offset`` over 20 samples.
   * - D3
     - Extraction will cost the follower 3 to 5 degrees of its 45.7 at fast_cold and 12 dB, and
       the IB route from ibias to G has no wire load.
     - serious
     - A 4 kohm resistor in series with the 0.3 pF compensation and a shorter input pair give 55
       to 58 degrees on the schematic at every corner. The loop benches step the code and input
       through the pin sources, so each operating point starts from the last one. A 20 fF wire
       load stands for the IB route.
     - ``pm_follower_design`` (55 degrees) at every corner; ``pm_follower``, ``pm_gate``,
       ``pm_vc1`` and ``bandwidth`` at every corner.
   * - D4
     - The ibias start-up was a one-shot latch, so a supply dip with PD low could leave the bias
       off with RDY high, and in one fast_hot sample RDY rose, fell and rose again.
     - serious
     - Static start-up that injects while a copy of the bias current is under a fixed share of a
       long-NMOS reference; RDY from a second comparison with hysteresis; no ``.nodeset`` on the
       start-up. In a dip to 0.5 V RDY stays high and the bias restarts through the start-up once
       VDD returns.
     - ``supply_dip`` at every corner (IB and IOUT within 1 % in 2 us); ``wakeup_ready_once`` and
       ``wakeup_ready_once_cold`` (one RDY edge a wake); the block bench ``ibias_unbiased``, whose
       operating point, steered towards an off bias with RDY high, lands on the biased state at
       the five corners (run by hand, schematic).
   * - D5
     - During a supply ramp with 12 uA in, V(IN) reached 1.2 to 1.6 V.
     - serious
     - Diode-connected NMOS clamp from IN to VSS in the shifter.
     - ``input_clamp_peak`` on ``startup.vin_peak_v`` (0.6 V) at every corner.
   * - D6
     - The trim bench lost samples: DC operating points stopped on 'timestep too small' or landed
       on a wrong state (negative incremental gain, trim driven to the end of its range), while the
       same samples woke and settled in a transient. A sample cost about 3 minutes of CPU and the
       whole CI about 5 hours, past the 120-minute limit on a 2-core machine.
     - fatal
     - Each state comes from a wake out of power-down in a transient (supply ramped with PD high,
       then PD released), which also steps the trim code and writes its node voltages with
       wrnodev at each stop. Each state is checked (RDY high, PDI low, V(IN) within 3 mV of VC1,
       G in range) and the operating point seeded from it must agree within 2 mV before continued
       DC sweeps give the gains. The trim is measured at nominal, predicted from the tap
       arithmetic, and the chosen code has both neighbours measured. A failed or refused sample
       fails the row with its reason. The dc paths only raise gain pins, and below 0 C reach
       each point from 27 C, so they no longer fall into gmin stepping. The bench prints its CPU
       time: 37 s a sample at tt and 49 to 58 s at the other corners on the extracted core (CI
       run on 799b1db), over the 30 s budget (listed in ``signoff/pending``).
     - ``trim`` over 20 samples at every corner; ``tests/test_trim_bench.py``; CPU by bench and corner
       printed by ``make signoff`` (``tools/cpu_table.py``).
   * - D7
     - The trimmed gain drifted -2.7 % at ss from 1.2 V and 27 C to 1.08 V and 100 C, all codes
       together: VGS4 - VGS3 grew hot because M3C and the diode-connected M4C ran at different
       VDS, IN moved with the input current (gm3 R_G near 430), X moved with I2, and both OTAs
       lost gain when hot.
     - fatal
     - A booster holds the M3 drain at the M4 drain within 1 mV and lifts the shifter side of
       R_G to about 250 Mohm; Mx is wider (RX at most 1.1 ohm); both OTAs keep 66 dB in place
       (D2). The code 0 drift is now -0.30 % at slow_hot and +0.81 % at fast_hot. The IB and IB4
       outputs are regulated cascodes that hold both unit drains at one replica level, which
       lifts gm3 R_G to 18,600 to 81,000 over the corners (drift bench, nominal, schematic) and
       matches the IB and IB4 unit drains. Both OTAs keep about 0.1 mV of systematic offset at
       fast_hot, and the
       moves between codes (code 3: -1.06 % at slow_cold, +0.66 % at slow_hot) lie outside the
       four terms. The budget, term by term, is in the drift document. Two more moves were found
       in the trim runs. The 12 dB gain rose 2 % between 8 and 12 uA at every corner, half from
       the IOUT mirror units running in triode at fast_hot (now twice as wide with a lower cascode
       bias) and half from M2 near moderate inversion (M1/M2 now W/L 5.8). The booster offset set
       the M3 and M4 drains 10 to 12 mV apart in mismatch samples, which moved VGS3 - VGS4 by 0.3
       to 0.5 mV between tt and fast_hot in opposite directions from sample to sample; its pair
       and loads now have four to six times the area.
     - ``drift`` (``rx``, ``m3_m4_drain``, ``gate_loop_gain``), ``shifter_booster``
       (``booster_overshoot``) and ``ibias_booster`` (``pm_ib_booster``) at every corner; ``function`` at the corners; ``trim`` over 20
       samples at every corner.

Third review
------------

The drawn core with every row met at the five corners was reviewed against the trim bench's
per-code figures and the yield record.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - D8
     - The main row had no margin (2.44 % against 2.5 % at slow_hot), and the yield record's
       sigmas, from 8 kit samples, chose trim codes 9 to 26 where the transistor samples chose 10
       to 29.
     - serious
     - The budget after trim in the drift document splits every code's error at 8, 10 and 12 uA
       into its terms at the five corners (the terms add up to the trim bench within 0.06 %).
       The yield record's sigmas are refitted to the trim bench's 40 transistor samples (common
       terms 0.88 times the kit's sigmas on 9c6ce47), and its draws choose codes 7 to 27.
     - ``trim`` over 20 samples at every corner; ``make yield`` (model document);
       ``python3 -m tayvo.model_records budget`` (drift document, Budget after trim).
   * - D9
     - The VC2 taps 199, 317 and 506 were set for the W/L 7 mirror, so the 12 dB code read 1.56 %
       above the 0 dB code at tt after trim.
     - serious
     - tools/center_taps.py chooses the taps from trim runs without mismatch at the five corners
       and the trim points: now 198, 313 and 495. The VC1 tap base stays at 109, as the mean
       chosen code over 20 samples at slow_hot is 16.9.
     - ``trim`` per-code errors at every corner; ``tests/test_center_taps.py``; the runs in the
       design failures (Stale VC2 taps).
   * - D10
     - The 12 dB code rises 1.8 % from 8 to 12 uA at every corner and moves 2 % between slow_cold
       and slow_hot, so no tap centres both ends and the 8 and 12 uA rows miss.
     - serious
     - The mirror_gm bench traces both to M2's drain-end inversion (the charge-sheet share of
       gm2/gm1, -5.6 to -4.3 % at tt from 8 to 12 uA, -6.5 % at slow_cold against -3.1 % at
       slow_hot). An overdrive current from ibias into IN, falling with temperature faster than
       beta, gives M2 more overdrive in the cold, leaves IB and the OTA biases as they were and
       keeps G at slow_hot within its headroom. The 12 uA row stays in ``signoff/pending``.
     - ``gain_error_trimmed_8ua`` and ``gain_error_trimmed_12ua`` at every corner; ``mirror_gm``
       at every corner, run outside CI for the budget record (no row reads it, so signoff run
       leaves it out); the design failures (The 12 dB code at 8 and 12 uA, The 12 dB code
       between samples).
   * - D11
     - The common drift of the VC1 path under mismatch and the IOUT mirror's code dependence at
       fast_hot.
     - serious
     - Measured term by term: the VC1 path drifts 0.15 % sigma from the trim point at slow_hot and
       0.47 % at fast_hot with means near zero, and the IOUT mirror reads +0.75 % at 0 dB against
       -0.11 % at 12 dB at fast_hot, from its input cascode leaving saturation at low current. A
       wider cascode-bias diode made the nominal amplifier worse at fast_hot and was not kept.
     - ``drift`` and ``mirror_gm`` with 10 samples at slow_hot and fast_hot (drift document,
       Budget after trim, mismatch tables); ``output_mirror`` at every corner.
   * - D12
     - The follower offset is the spread that trim can't remove (0.39 mV sigma).
     - serious
     - Split by device pair in the offset document: the input pair gave about half the variance,
       the sinks a third, the loads an eighth. The input pair, sinks and loads are larger (150/1,
       180/6.2 and 68/4.25 um), the sink bias doubled and the compensation capacitor 0.34 pF, which
       cut the offset sigma from 0.42 to 0.31 mV over 200 samples at tt and raised
       pm_follower_design to 61 degrees; the bandwidth at slow_hot fell from 12.2 to 11.2 MHz. In
       the trim bench's 20 samples e(12 dB) - e(0 dB) spreads 0.88 % sigma at slow_cold (1.24
       before) and 0.91 % at fast_hot (0.99) in a trial run, but 1.0 % at every corner in the CI run
       on d07103c, whose draws differ with the new device count.
     - ``offset`` over 20 samples at every corner; ``loop_follower`` and ``ac`` on the extracted
       core.
   * - D13
     - The trim bench was never run at the crossings.
     - serious
     - Run with 3 samples at each of the four crossings. Every crossing meets 2.5 % at 8 and
       10 uA; two hot ones miss at 12 uA at the 12 dB code (D10), and are listed in
       ``signoff/pending``.
     - The crossings document, Trim bench at the crossings.
   * - D14
     - The mean chosen trim code was 17.6 to 18.1 and one sample needed 28 or 29 of 31.
     - minor
     - With the re-centred taps the mean chosen code is 16.2 to 16.9 at the five corners and the
       codes span 13 to 21 (CI run on d07103c); the bench prints ``code_margin``, held by the
       project row ``trim_code_margin`` (2 codes or more) at every corner and sample.
     - ``trim_code_margin`` over 20 samples at every corner; 40-sample runs (crossings document).
   * - D15
     - The product's trim procedure and its simulation testbench shared one module.
     - minor
     - The procedure and its command line stay in ``tayvo/trim.py``; the testbench is
       ``tayvo/trim_bench.py``.
     - ``tests/test_trim.py`` (imports no simulator code, and checks it);
       ``tests/test_trim_bench.py``.
   * - D16
     - The state check refused a healthy slow_hot sample whose G was still settling.
     - serious
     - G may differ from its woken value by 2 mV plus its travel over the wake's last 0.2 us; a
       wake that still travels more than 10 mV carries on for up to three more stops.
     - ``trim`` on 40 samples at slow_hot and fast_hot, every sample giving a value (crossings
       document, Forty samples); ``tests/test_trim_bench.py``.
