Gain drift
==========

The gain is trimmed at 1.2 V and 27 C for each process corner and mismatch sample, and then held
over supply and temperature. Whatever moves between that point and a corner is gain error that
trim cannot remove. The incremental gain is close to V(X)/V(IN) times the M1/M2 beta ratio, less
the share of each input current step that moves IN instead of G, and less the share of each M2
current step that moves X. Four terms of the precision path change with the corner:

* The VC1 path, V(IN) - VC1, made of the VC1 driver offset V(S) - VC1 and the shifter error
  VGS4 - VGS3 = V(IN) - V(S).
* The gate loop. IN moves with the input current by about 1/(gm1 gm3 R_G), which scales the gain
  by 1 - gds1 dV(IN)/dI.
* RX. X moves with the M2 current, which scales the gain by 1/(1 + gds2 RX).
* The follower offset X - Y, a share of VC2 that is largest at code 0.

Each term is measured at the DC operating point of the whole amplifier by the ``drift`` testbench
(``benches/blocks/drift.sp``), at nominal trim, 10 uA input and every code, from two input levels
0.2 uA apart. The gain errors use the gds of M1 and M2 at the same point. A positive error raises
the gain. The VC1 path and the gate loop are the same at every code, so they move all four codes
together. The follower offset and RX fall as the code rises.

Terms
-----

The figures below come from the schematic with nominal devices, from ``signoff sim
signoff/tayvo.toml drift --corner C --samples 0``, and for the process at nominal conditions
with ``--at vdd=1.2 --at temp=27`` added to the slow_hot and fast_hot corners.

.. list-table:: Terms at the operating point, code 0 unless noted
   :header-rows: 1
   :widths: 24 9 10 9 9 10 9 9

   * - Term
     - tt
     - ss, 1.2 V, 27 C
     - slow_cold
     - slow_hot
     - ff, 1.2 V, 27 C
     - fast_hot
     - fast_cold
   * - V(S) - VC1, VC1 driver (uV)
     - -12.3
     - -6.9
     - 2.8
     - -23.8
     - -18.0
     - -77.7
     - -15.6
   * - VGS4 - VGS3, shifter (uV)
     - -7.2
     - -11.2
     - -28.0
     - 4.8
     - -4.3
     - 19.3
     - -3.4
   * - M3 drain less M4 drain (mV)
     - -0.35
     - -0.49
     - -1.03
     - -0.33
     - -0.23
     - 0.69
     - -0.17
   * - IN over input current (ohm)
     - 0.83
     - 1.03
     - 1.79
     - 5.51
     - 0.76
     - 1.72
     - 0.51
   * - Gate-loop gain, worst code
     - 17550
     - 14522
     - 6674
     - 4107
     - 18757
     - 12641
     - 22499
   * - RX (ohm)
     - 0.13
     - 0.11
     - 0.09
     - 0.44
     - 0.17
     - 1.05
     - 0.09
   * - X - Y, code 0 (uV)
     - 22.2
     - 15.3
     - 4.4
     - 47.3
     - 29.5
     - 119.3
     - 23.7
   * - X - Y, code 3 (uV)
     - 11.3
     - 5.5
     - -4.5
     - 18.9
     - 17.3
     - 80.3
     - 14.9
   * - IB (uA)
     - 12.25
     - 11.76
     - 14.18
     - 7.56
     - 12.74
     - 8.62
     - 15.99
   * - IB drain, G (V)
     - 0.648
     - 0.701
     - 0.694
     - 0.716
     - 0.597
     - 0.616
     - 0.598
   * - IB4 drain (V)
     - 0.558
     - 0.635
     - 0.696
     - 0.487
     - 0.486
     - 0.345
     - 0.550



.. list-table:: Terms as gain error (%)
   :header-rows: 1
   :widths: 24 9 10 9 9 10 9 9

   * - Term
     - tt
     - ss, 1.2 V, 27 C
     - slow_cold
     - slow_hot
     - ff, 1.2 V, 27 C
     - fast_hot
     - fast_cold
   * - VC1 path
     - +0.06
     - +0.06
     - +0.08
     - +0.06
     - +0.07
     - +0.19
     - +0.06
   * - Gate loop
     - -0.06
     - -0.07
     - -0.14
     - -0.31
     - -0.05
     - -0.10
     - -0.04
   * - RX, code 0
     - -0.01
     - -0.01
     - -0.01
     - -0.03
     - -0.01
     - -0.06
     - -0.01
   * - Follower, code 0
     - +0.07
     - +0.05
     - +0.01
     - +0.16
     - +0.10
     - +0.40
     - +0.08
   * - Follower, code 3
     - +0.01
     - +0.00
     - -0.00
     - +0.02
     - +0.01
     - +0.07
     - +0.01
   * - Sum, code 0
     - +0.07
     - +0.03
     - -0.04
     - -0.11
     - +0.10
     - +0.43
     - +0.09
   * - Sum, code 3
     - +0.01
     - -0.01
     - -0.06
     - -0.24
     - +0.03
     - +0.15
     - +0.03


Drift
-----

The drift is the change from the same process at 1.2 V and 27 C, where trim is chosen. The
whole-amplifier rows come from the ``function`` testbench on the schematic (transient, 1 uA input
steps, nominal trim, no mismatch), run the same way.

.. list-table:: Drift from the same process at 1.2 V and 27 C (% of gain)
   :header-rows: 1
   :widths: 30 12 12 12 12

   * - Term
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_cold
   * - VC1 path
     - +0.02
     - +0.00
     - +0.12
     - -0.01
   * - Gate loop
     - -0.07
     - -0.24
     - -0.05
     - +0.01
   * - RX, code 0
     - +0.00
     - -0.02
     - -0.05
     - +0.00
   * - Follower, code 0
     - -0.04
     - +0.11
     - +0.30
     - -0.02
   * - Follower, code 3
     - -0.01
     - +0.01
     - +0.05
     - -0.00
   * - Sum of the terms, code 0
     - -0.08
     - -0.15
     - +0.32
     - -0.01
   * - Sum of the terms, code 3
     - -0.05
     - -0.23
     - +0.12
     - +0.00
   * - Whole amplifier, code 0
     - +0.00
     - -0.30
     - +0.81
     - +0.00
   * - Whole amplifier, code 1
     - -0.18
     - -0.29
     - +0.61
     - -0.06
   * - Whole amplifier, code 2
     - -0.48
     - -0.02
     - +0.39
     - -0.19
   * - Whole amplifier, code 3
     - -1.06
     - +0.66
     - +0.55
     - -0.49



.. list-table:: Untrimmed incremental gain of the whole amplifier (A/A)
   :header-rows: 1
   :widths: 10 11 12 11 11 12 11 11

   * - Code
     - tt
     - ss, 1.2 V, 27 C
     - slow_cold
     - slow_hot
     - ff, 1.2 V, 27 C
     - fast_hot
     - fast_cold
   * - 0
     - 0.9997
     - 0.9994
     - 0.9995
     - 0.9964
     - 1.0033
     - 1.0114
     - 1.0033
   * - 1
     - 1.5918
     - 1.5933
     - 1.5904
     - 1.5886
     - 1.5937
     - 1.6034
     - 1.5927
   * - 2
     - 2.5399
     - 2.5370
     - 2.5247
     - 2.5364
     - 2.5412
     - 2.5511
     - 2.5364
   * - 3
     - 4.0445
     - 4.0288
     - 3.9859
     - 4.0555
     - 4.0630
     - 4.0855
     - 4.0429

The four terms account for about half of the move at code 0 (-0.15 of -0.30 % at slow_hot, +0.32
of +0.81 % at fast_hot). The larger moves are between codes, from -1.06 % at slow_cold to +0.66 %
at slow_hot for code 3. They lie outside these four terms, which are nearly the same at every code,
and have not been split yet.

Open terms
----------

The shifter side of R_G is about 250 Mohm with the cascode booster. The IB output of ibias first
set the gate-loop gain to 4100 at slow_hot and 6700 at slow_cold; with regulated cascodes on the IB
and IB4 outputs it is 18,600 to 81,000 over the corners (drift bench, nominal, schematic), above
the 1e4 that holds the gate-loop drift under 0.1 %, and the shifter side sets R_G again. At fast_hot both OTAs carry a systematic offset of about
0.1 mV (X - Y of 119 uV at code 0, V(S) - VC1 of -78 uV), which makes most of the +0.32 %.
