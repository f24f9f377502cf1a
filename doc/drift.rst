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

Budget after trim
-----------------

Trim sets VC1 once, at 1.2 V and 27 C, so that the 0 and 12 dB errors balance. What is left at a
corner is made of terms that differ between codes or inputs, or that move between the trim point
and the corner. The budget below splits the trimmed error of every code at 8, 10 and 12 uA into
those terms at each of the five corners.

The terms come from the ``mirror_gm`` testbench (``benches/blocks/mirror_gm.sp``, bench
``mirror_gm`` of signoff/tayvo.toml). It holds the whole amplifier at its DC operating point,
started from the nodesets of a wake, with the trim pins at the code that the trim bench chose
(``--at trim=CODE``). At each code it takes two input levels 0.2 uA apart around 8, 10 and
12 uA, the same chords as the trim bench. M1 and M2 of the extracted core are split by finger,
so a nominal copy of ``spice/mirror.spice`` follows their terminal voltages and gives their
currents, gm and gds. The core is simulated from its extraction, the ladder, bias generator, VC1
driver and power-down control from their schematics, as in every bench of signoff/tayvo.toml.
The chord gain is then written as a product of factors, each printed as its factor less one
in %:

.. list-table:: Terms of the budget
   :header-rows: 1
   :widths: 22 40 38

   * - Term
     - Factor
     - Removed by trim
   * - Tap placement
     - (VC2 tap/125)/ideal gain, from the tap counts
     - no, it differs between codes
   * - Trim step
     - 125/(VC1 tap), the code chosen
     - it is the trim
   * - Ladder
     - measured VC2/VC1 over the tap ratio
     - only its common part
   * - VC1 path
     - VC1/V(IN)
     - at the trim point; its drift is left
   * - Follower
     - V(X)/VC2
     - no, it is a share of VC2
   * - gm2/gm1
     - (gm2/gm1)/(V(X)/V(IN)), the devices against square law
     - only its common part
   * - Gate loop
     - 1/(1 + gds1 dV(IN)/(gm1 dG))
     - at the trim point
   * - RX
     - 1 + gds2 dV(X)/(gm2 dG)
     - no
   * - IOUT mirror
     - dIOUT/dI2 of the conveyor mirror
     - only its common part
   * - Input share, rest
     - dI1/dIin, and the chord gain over the product of the factors above
     - \-
   * - Cross products
     - the chord error less the sum of the terms above
     - \-

The rest holds what the first-order split of dI2/dI1 leaves out, and under mismatch also M1 and
M2's own mismatch, because the copy is nominal. The factors multiply, so with the cross products
the terms add up to the testbench's own chord error exactly. The cross products stay within
0.01 % without mismatch, and reach 0.25 % in mismatch samples far from nominal trim, where the
trim step (-5.3 % at code 23) meets a VC1 path of the opposite sign.

The same testbench explains the gm2/gm1 term. A second copy of the mirror, one M2 for each code,
is swept over the gate at the drain levels of the amplifier, four times: with the kit's model
card, then with the mobility reduction taken out (PSP's MUEO and CSO set to zero by ``altermod``),
then also the velocity saturation (THESATO and its length and width terms), then also the series
resistance (RSW1). Each step's change is that effect's share of gm2/gm1 against V(X)/V(IN), and
what is left is the charge sheet itself. The copy's own model cards are altered, so the
amplifier is not. The testbench also prints M2's saturation voltage over its drain level
(``drain_margin``, in mV and in UT) and its overdrive over VT. A run takes about 12 s of CPU at
27 C and 100 C, and about 90 s at -10 C, where every point is reached from the nodesets'
temperature in steps.

.. begin budget

Written by ``python3 -m tayvo.model_records budget``. Each corner's trim bench ran without mismatch (``signoff sim signoff/tayvo.toml trim --corner C --samples 0``), and the mirror_gm bench at the code it chose (``--at trim=CODE``), both on the extracted core. Columns are gain in dB over input in uA, figures in % of the gain. With their cross products the terms add up to the mirror_gm bench's own chord error, which meets the trim bench within 0.05 % at tt, 0.00 % at slow_cold, 0.05 % at slow_hot, 0.05 % at fast_hot, 0.00 % at fast_cold.

tt, trim code 16 (runs ``build/budget/trim_tt`` and ``build/budget/mirror_gm_tt``):

=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
term                     0/8    0/10   0/12   4/8    4/10   4/12   8/8    8/10   8/12   12/8   12/10  12/12
=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tap placement            +0.00  +0.00  +0.00  -0.06  -0.06  -0.06  +0.00  +0.00  +0.00  +0.48  +0.48  +0.48
trim step                +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00
ladder                   -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01
VC1 path                 +0.10  +0.10  +0.10  +0.10  +0.10  +0.10  +0.10  +0.10  +0.10  +0.10  +0.10  +0.10
follower                 +0.07  +0.07  +0.07  +0.04  +0.04  +0.04  +0.02  +0.02  +0.02  +0.01  +0.01  +0.01
gm2/gm1 over V(X)/V(IN)  -0.00  +0.00  +0.00  -0.05  +0.11  +0.24  -0.31  +0.12  +0.49  -1.16  -0.22  +0.57
gate loop                -0.01  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01
RX                       -0.01  -0.01  -0.01  -0.01  -0.01  -0.01  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00
IOUT mirror              -0.03  -0.08  -0.12  -0.16  -0.14  -0.12  -0.03  +0.02  +0.06  +0.11  +0.14  +0.18
input share, rest        -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00
cross products           -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  +0.00  +0.00  -0.01  -0.00  +0.01
sum of the terms         +0.12  +0.07  +0.03  -0.15  +0.02  +0.18  -0.23  +0.24  +0.64  -0.49  +0.48  +1.31
trim bench               +0.13  +0.07  +0.03  -0.14  +0.03  +0.18  -0.26  +0.22  +0.62  -0.54  +0.44  +1.27
sum less trim bench      -0.00  -0.00  -0.00  -0.01  -0.01  -0.01  +0.03  +0.02  +0.02  +0.05  +0.04  +0.04
=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

slow_cold, trim code 16 (runs ``build/budget/trim_slow_cold`` and ``build/budget/mirror_gm_slow_cold``):

=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
term                     0/8    0/10   0/12   4/8    4/10   4/12   8/8    8/10   8/12   12/8   12/10  12/12
=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tap placement            +0.00  +0.00  +0.00  -0.06  -0.06  -0.06  +0.00  +0.00  +0.00  +0.48  +0.48  +0.48
trim step                +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00
ladder                   -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00
VC1 path                 +0.08  +0.08  +0.08  +0.08  +0.08  +0.08  +0.08  +0.08  +0.08  +0.08  +0.08  +0.08
follower                 +0.02  +0.01  +0.01  +0.01  +0.00  +0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00
gm2/gm1 over V(X)/V(IN)  -0.00  -0.00  +0.00  -0.24  -0.08  +0.06  -0.86  -0.43  -0.06  -2.46  -1.52  -0.72
gate loop                -0.02  -0.02  -0.02  -0.02  -0.02  -0.02  -0.02  -0.02  -0.02  -0.02  -0.02  -0.02
RX                       -0.01  -0.01  -0.01  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00
IOUT mirror              +0.04  +0.06  +0.07  +0.09  +0.09  +0.09  +0.10  +0.10  +0.10  +0.10  +0.11  +0.13
input share, rest        -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00
cross products           +0.00  +0.00  +0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.01  -0.01  -0.00
sum of the terms         +0.11  +0.12  +0.13  -0.15  +0.01  +0.14  -0.70  -0.28  +0.09  -1.84  -0.90  -0.08
trim bench               +0.11  +0.12  +0.13  -0.15  +0.01  +0.14  -0.70  -0.28  +0.09  -1.84  -0.90  -0.08
sum less trim bench      +0.00  -0.00  -0.00  +0.00  -0.00  -0.00  +0.00  -0.00  +0.00  +0.00  -0.00  +0.00
=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

slow_hot, trim code 16 (runs ``build/budget/trim_slow_hot`` and ``build/budget/mirror_gm_slow_hot``):

=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
term                     0/8    0/10   0/12   4/8    4/10   4/12   8/8    8/10   8/12   12/8   12/10  12/12
=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tap placement            +0.00  +0.00  +0.00  -0.06  -0.06  -0.06  +0.00  +0.00  +0.00  +0.48  +0.48  +0.48
trim step                +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00
ladder                   -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00
VC1 path                 +0.15  +0.15  +0.14  +0.15  +0.15  +0.14  +0.15  +0.15  +0.14  +0.15  +0.15  +0.14
follower                 +0.16  +0.16  +0.16  +0.09  +0.09  +0.08  +0.04  +0.04  +0.04  +0.02  +0.02  +0.02
gm2/gm1 over V(X)/V(IN)  +0.00  +0.00  +0.00  -0.01  +0.14  +0.26  -0.15  +0.25  +0.58  -0.66  +0.21  +0.90
gate loop                -0.02  -0.03  -0.06  -0.02  -0.03  -0.06  -0.02  -0.03  -0.06  -0.02  -0.03  -0.06
RX                       -0.02  -0.02  -0.03  -0.02  -0.02  -0.02  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01
IOUT mirror              -0.08  -0.10  -0.10  -0.07  -0.04  -0.00  +0.06  +0.10  +0.14  +0.19  +0.29  +0.46
input share, rest        -0.00  -0.01  -0.01  -0.00  -0.01  -0.01  -0.00  -0.01  -0.01  -0.00  -0.01  -0.01
cross products           -0.00  -0.00  -0.00  -0.00  -0.00  +0.00  -0.00  +0.00  +0.00  -0.00  +0.00  +0.01
sum of the terms         +0.18  +0.14  +0.09  +0.05  +0.22  +0.33  +0.07  +0.50  +0.81  +0.14  +1.10  +1.93
trim bench               +0.18  +0.14  +0.10  +0.06  +0.23  +0.34  +0.04  +0.48  +0.80  +0.09  +1.06  +1.89
sum less trim bench      +0.00  +0.00  -0.00  -0.01  -0.01  -0.00  +0.03  +0.02  +0.01  +0.05  +0.04  +0.04
=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

fast_hot, trim code 17 (runs ``build/budget/trim_fast_hot`` and ``build/budget/mirror_gm_fast_hot``):

=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
term                     0/8    0/10   0/12   4/8    4/10   4/12   8/8    8/10   8/12   12/8   12/10  12/12
=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tap placement            +0.00  +0.00  +0.00  -0.06  -0.06  -0.06  +0.00  +0.00  +0.00  +0.48  +0.48  +0.48
trim step                -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79
ladder                   -0.01  -0.01  -0.01  -0.03  -0.03  -0.03  -0.05  -0.05  -0.05  -0.04  -0.04  -0.04
VC1 path                 +0.37  +0.36  +0.35  +0.37  +0.36  +0.35  +0.37  +0.36  +0.35  +0.37  +0.36  +0.36
follower                 +0.40  +0.40  +0.39  +0.23  +0.22  +0.22  +0.13  +0.12  +0.12  +0.07  +0.07  +0.07
gm2/gm1 over V(X)/V(IN)  -0.00  -0.00  -0.00  +0.10  +0.25  +0.38  +0.16  +0.57  +0.90  -0.04  +0.86  +1.57
gate loop                -0.06  -0.07  -0.08  -0.06  -0.07  -0.08  -0.06  -0.07  -0.08  -0.06  -0.07  -0.08
RX                       -0.07  -0.06  -0.06  -0.02  -0.02  -0.02  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01
IOUT mirror              +0.89  +0.75  +0.62  +0.35  +0.22  +0.10  -0.06  -0.13  -0.17  -0.17  -0.11  +0.00
input share, rest        -0.01  -0.01  -0.01  -0.01  -0.01  -0.02  -0.01  -0.01  -0.02  -0.01  -0.01  -0.01
cross products           -0.01  -0.01  -0.01  -0.00  -0.00  -0.00  -0.00  -0.01  -0.01  -0.00  -0.01  -0.01
sum of the terms         +0.71  +0.55  +0.39  +0.08  +0.07  +0.05  -0.33  -0.02  +0.25  -0.21  +0.73  +1.53
trim bench               +0.72  +0.56  +0.40  +0.08  +0.07  +0.05  -0.35  -0.04  +0.23  -0.26  +0.68  +1.49
sum less trim bench      -0.01  -0.01  -0.00  -0.00  +0.00  +0.00  +0.02  +0.02  +0.01  +0.05  +0.05  +0.04
=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

fast_cold, trim code 17 (runs ``build/budget/trim_fast_cold`` and ``build/budget/mirror_gm_fast_cold``):

=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
term                     0/8    0/10   0/12   4/8    4/10   4/12   8/8    8/10   8/12   12/8   12/10  12/12
=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tap placement            +0.00  +0.00  +0.00  -0.06  -0.06  -0.06  +0.00  +0.00  +0.00  +0.48  +0.48  +0.48
trim step                -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79
ladder                   -0.01  -0.01  -0.01  -0.01  -0.01  -0.01  -0.02  -0.02  -0.02  -0.02  -0.02  -0.02
VC1 path                 +0.09  +0.09  +0.09  +0.09  +0.09  +0.09  +0.09  +0.09  +0.09  +0.10  +0.09  +0.09
follower                 +0.08  +0.08  +0.08  +0.04  +0.04  +0.04  +0.02  +0.02  +0.02  +0.01  +0.01  +0.01
gm2/gm1 over V(X)/V(IN)  -0.00  -0.00  -0.00  -0.01  +0.15  +0.29  -0.23  +0.20  +0.58  -1.15  -0.19  +0.64
gate loop                -0.01  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01
RX                       -0.01  -0.01  -0.01  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00
IOUT mirror              +0.38  +0.28  +0.19  -0.08  -0.15  -0.19  -0.26  -0.25  -0.22  -0.11  -0.04  +0.03
input share, rest        -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00
cross products           -0.00  -0.00  -0.00  +0.00  -0.00  -0.00  +0.00  -0.00  -0.00  +0.00  -0.00  -0.01
sum of the terms         -0.28  -0.38  -0.47  -0.83  -0.74  -0.66  -1.19  -0.75  -0.35  -1.50  -0.48  +0.42
trim bench               -0.28  -0.38  -0.47  -0.83  -0.74  -0.66  -1.19  -0.75  -0.35  -1.50  -0.47  +0.42
sum less trim bench      +0.00  +0.00  +0.00  -0.00  +0.00  -0.00  +0.00  +0.00  +0.00  -0.00  -0.00  +0.00
=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

Where the ratio gm2/gm1 of the 12 dB code departs from V(X)/V(IN), from the same runs: the ratio, then its shares, each the change when the mirror_gm bench takes one more effect out of the model card of M1 and M2 alone (mobility reduction, velocity saturation, series resistance), the charge sheet being what is left; then M2's saturation voltage over its drain level, in mV and in UT, and its overdrive over VT. Shares in %.

=========  ==  ========  ============  ========  ========  ========  =========  =========  ============
corner     uA  gm ratio  charge sheet  mobility  series R  velocity  margin mV  margin UT  overdrive mV
=========  ==  ========  ============  ========  ========  ========  =========  =========  ============
tt         8   -1.16     -5.62         +3.22     +1.54     -0.30     173.8      6.7        343.2
tt         10  -0.22     -4.87         +3.38     +1.58     -0.31     192.9      7.5        372.1
tt         12  +0.57     -4.27         +3.54     +1.62     -0.33     212.3      8.2        401.4
slow_cold  8   -2.46     -7.22         +3.77     +1.61     -0.61     149.8      6.6        321.3
slow_cold  10  -1.52     -6.50         +3.95     +1.66     -0.64     165.2      7.3        345.2
slow_cold  12  -0.72     -5.90         +4.13     +1.72     -0.66     180.7      8.0        369.3
slow_hot   8   -0.66     -3.77         +2.31     +0.96     -0.16     224.7      7.0        397.9
slow_hot   10  +0.21     -3.08         +2.47     +0.99     -0.17     254.2      7.9        443.2
slow_hot   12  +0.90     -2.56         +2.63     +1.01     -0.17     284.4      8.8        489.0
fast_hot   8   -0.04     -3.81         +2.46     +1.41     -0.09     223.4      6.9        394.4
fast_hot   10  +0.86     -3.11         +2.62     +1.45     -0.10     251.7      7.8        437.3
fast_hot   12  +1.57     -2.57         +2.77     +1.47     -0.10     280.9      8.7        480.8
fast_cold  8   -1.15     -6.98         +3.85     +2.36     -0.37     151.8      6.7        321.5
fast_cold  10  -0.19     -6.24         +4.00     +2.42     -0.39     166.9      7.4        344.1
fast_cold  12  +0.64     -5.60         +4.15     +2.49     -0.40     182.3      8.0        366.8
=========  ==  ========  ============  ========  ========  ========  =========  =========  ============

slow_hot under mismatch: the first 10 of the trim bench's 20 samples (``build/trim_samples/slow_hot``), and the mirror_gm bench with the same samples at each one's trim code (``build/budget/mirror_gm_slow_hot_trimmed``). Both benches draw the amplifier's devices alike, so the samples match. The sum of the terms (the mirror_gm bench's error) and the trim bench's error at 0 and 12 dB (10 uA), the worst miss over the 12 points, the follower at 0 and 12 dB, the VC1 path, its drift from 1.2 V, 27 C at nominal trim (``mirror_gm_slow_hot_samples`` and ``_point_samples``), and the rest at 12 dB, which holds M1/M2 mismatch. Figures in %.

======  ====  ======  =======  ======  =======  ==========  =======  ========  ========  =========  =======
sample  code  e0 sum  e0 trim  e3 sum  e3 trim  worst miss  foll. 0  foll. 12  VC1 path  VC1 drift  rest 12
======  ====  ======  =======  ======  =======  ==========  =======  ========  ========  =========  =======
1       18    +1.74   +1.74    +0.10   +0.05    0.06        +3.71    +0.89     +0.38     +0.20      -0.71
2       16    +0.05   +0.05    +1.29   +1.24    0.06        -0.24    -0.09     +0.36     +0.43      -0.97
3       22    -0.24   -0.24    +0.74   +0.69    0.05        +0.02    -0.02     +3.68     +0.08      +0.05
4       17    +0.45   +0.44    +0.56   +0.52    0.06        +0.56    +0.11     -0.40     -0.07      -0.01
5       16    +0.33   +0.33    +1.65   +1.61    0.05        -0.25    -0.09     +0.48     +0.08      +1.14
6       15    +0.50   +0.50    +0.81   +0.77    0.05        +1.40    +0.33     -1.67     -0.08      +1.27
7       21    +0.39   +0.38    +0.54   +0.50    0.06        +0.97    +0.21     +2.13     +0.07      +1.17
8       19    +1.07   +1.07    +0.33   +0.29    0.06        +2.02    +0.48     +0.50     -0.08      -0.26
9       13    +0.99   +0.99    +0.98   +0.94    0.06        +1.30    +0.31     -1.15     +0.13      -0.04
10      17    -0.24   -0.24    +1.31   +1.26    0.05        -0.30    -0.10     +1.22     +0.03      +0.21
======  ====  ======  =======  ======  =======  ==========  =======  ========  ========  =========  =======

=================================  ==============
10 uA                              mean / sigma %
=================================  ==============
VC1 path drift, mirror_gm          +0.08 / 0.15
VC1 path drift, drift bench        +0.08 / 0.15
follower at 0 dB                   +0.92 / 1.27
follower at 12 dB                  +0.20 / 0.32
e(12 dB) - e(0 dB), first samples  +0.28 / 1.00
e(12 dB) - e(0 dB), all samples    +0.57 / 0.98
=================================  ==============

fast_hot under mismatch: the first 10 of the trim bench's 20 samples (``build/trim_samples/fast_hot``), and the mirror_gm bench with the same samples at each one's trim code (``build/budget/mirror_gm_fast_hot_trimmed``). Both benches draw the amplifier's devices alike, so the samples match. The sum of the terms (the mirror_gm bench's error) and the trim bench's error at 0 and 12 dB (10 uA), the worst miss over the 12 points, the follower at 0 and 12 dB, the VC1 path, its drift from 1.2 V, 27 C at nominal trim (``mirror_gm_fast_hot_samples`` and ``_point_samples``), and the rest at 12 dB, which holds M1/M2 mismatch. Figures in %.

======  ====  ======  =======  ======  =======  ==========  =======  ========  ========  =========  =======
sample  code  e0 sum  e0 trim  e3 sum  e3 trim  worst miss  foll. 0  foll. 12  VC1 path  VC1 drift  rest 12
======  ====  ======  =======  ======  =======  ==========  =======  ========  ========  =========  =======
1       18    +2.15   +2.16    -0.25   -0.30    0.06        +4.20    +1.01     -0.21     -0.04      -0.70
2       16    +1.26   +1.26    +1.77   +1.71    0.06        +0.13    -0.01     +0.51     +0.53      -0.97
3       23    +0.64   +0.65    +1.03   +0.98    0.05        +0.28    +0.03     +4.46     +0.79      -0.04
4       17    +0.90   +0.90    +0.51   +0.46    0.06        +0.82    +0.17     -0.79     -0.27      +0.05
5       17    +0.17   +0.18    +0.76   +0.71    0.05        -0.07    -0.05     +0.31     +0.03      +1.06
6       16    +1.09   +1.10    +0.58   +0.53    0.05        +1.61    +0.37     -1.29     +0.31      +1.24
7       21    +1.54   +1.55    +0.82   +0.77    0.05        +1.36    +0.30     +2.11     +0.16      +1.15
8       20    +0.46   +0.46    -1.05   -1.11    0.06        +2.23    +0.52     -0.28     -0.80      -0.27
9       14    +0.75   +0.76    +0.01   -0.05    0.05        +1.30    +0.30     -1.45     -0.27      -0.08
10      18    -0.64   -0.63    +0.01   -0.04    0.05        +0.00    -0.03     +0.69     -0.43      +0.18
======  ====  ======  =======  ======  =======  ==========  =======  ========  ========  =========  =======

=================================  ==============
10 uA                              mean / sigma %
=================================  ==============
VC1 path drift, mirror_gm          +0.00 / 0.47
VC1 path drift, drift bench        -0.01 / 0.46
follower at 0 dB                   +1.19 / 1.31
follower at 12 dB                  +0.26 / 0.33
e(12 dB) - e(0 dB), first samples  -0.47 / 1.00
e(12 dB) - e(0 dB), all samples    -0.20 / 0.99
=================================  ==============

Failures: none.

CPU time of the record: 0 s, not counting the runs it found in build/.

.. end budget

The 12 dB code's rise with input
````````````````````````````````

The largest nominal residual is the rise of the 12 dB error from 8 to 12 uA, 1.75 to 1.92 % in the
trim bench at every corner (1.81 % at tt). The budget puts all of it in gm2/gm1: at tt that term
goes from -1.16 to +0.57 %, while every other term moves by less than 0.1 %. The shares show that
the charge sheet sets it. At 12 dB, M2's drain sits at 120 mV, and its saturation voltage only
174 to 212 mV above that (6.7 to 8.2 UT) at tt, so the inversion charge at its drain end is a
fraction of that at its source. There gm no longer grows as beta VD, and gm2/gm1 falls 5.6 %
short of V(X)/V(IN) at 8 uA and 4.3 % at 12 uA. Mobility reduction (+3.2 to +3.5 %) and series
resistance (+1.5 to +1.6 %) pull the other way and nearly cancel it at 10 uA, but they change by
only 0.3 and 0.1 % from 8 to 12 uA, while the charge-sheet share changes by 1.35 %. Velocity
saturation is 0.3 % and flat. The charge-sheet share grows with the step from VC1 to VC2 (at tt,
10 uA: -0.85, -2.31 and -4.87 % for codes 1 to 3), so the 8 dB code shows the same slope at
half the size.

The slow-corner temperature move has the same cause. At 12 dB and 10 uA, gm2/gm1 is -1.52 % at
slow_cold and +0.21 % at slow_hot. The charge-sheet share goes from -6.50 to -3.08 %, because
M2's VT falls by 74 mV from -10 to 100 C while G rises by 24 mV (0.694 to 0.718 V), so its
overdrive grows from 345 to 443 mV and its drain margin from 165 to 254 mV. Mobility (-1.5 %) and series resistance (-0.7 %) take back part
of it, and velocity saturation adds 0.5 %. A tap moves every input and corner alike, so no tap placement removes either the slope
or the temperature move. Both shrink only where M2's drain end is driven harder or the drain
step is made smaller:

* More overdrive where the headroom is, which is cold (an IB that falls faster with temperature
  than beta). At slow_cold the 12 dB code's margin is 165 mV against 254 mV at slow_hot.
* Lower drain levels for the same ratios. The charge-sheet share scales with VC2 - VC1, so
  scaling the ladder taps down shrinks it in proportion, while the offsets of the follower and
  the VC1 path grow in the same proportion as shares of the gain.
* The tap placement of the 12 dB code (+0.48 %) already takes the middle of the range.

The IOUT mirror
```````````````

The conveyor mirror's ratio depends on the code at the fast corners: at fast_hot it is +0.75 % at
0 dB and -0.11 % at 12 dB (10 uA), at fast_cold +0.28 and -0.04 %, and it falls with input at
0 dB (+0.89 to +0.62 % from 8 to 12 uA at fast_hot). Trim takes out its common part, and the
rest (0.9 % between codes at fast_hot) is the largest code-dependent term there after gm2/gm1.
The testbench reads the ratio as dIOUT/dI2, but does not split it further; the mirror's output
conductance against the ADC load and the drain voltages of its input and output sides are the
suspects, and are for the lead's design change.

Mismatch
````````

The trim bench and the mirror_gm bench instantiate the same amplifier, and signoff gives sample
N the seed N, so the two benches draw the same devices in each sample. A check bore this out:
the trim codes that the mirror_gm bench's gains at 1.2 V, 27 C and nominal trim call for (by
1/VC1 scaling) matched the trim bench's in 18 of the 20 samples compared, the first ten at
slow_hot and at fast_hot, and the other two were one code apart. The budget under mismatch therefore runs the mirror_gm bench on
the trim bench's first ten samples at each one's own trim code and compares sample by sample. The
mirror copy is nominal, so the M1/M2 mismatch lands in the rest, while the follower and the VC1
path are read from the sample's own nodes. The drift of the VC1 path is taken at nominal trim,
from the same samples at 1.2 V, 27 C and at the corner, by the mirror_gm and drift benches.

In all twenty samples the sum meets the trim bench within 0.06 % at every code and input. Two
mismatch terms dominate what trim leaves. The follower offset is a share of VC2, so it lands
four times harder on 0 dB than on 12 dB: its sigma is 1.27 % at 0 dB and 0.32 % at 12 dB at
slow_hot (1.31 and 0.33 % at fast_hot), and it sets the spread of e(12 dB) - e(0 dB), 1.0 %
sigma in both benches. Sample 1 carries a follower offset of +1.1 mV at slow_hot (+3.7 % at
0 dB) and +1.3 mV at fast_hot, and is the worst sample at 10 uA of both trim runs. The VC1 path
moves every code alike between the trim point and the corner: its drift is 0.15 % sigma at
slow_hot and 0.47 % at fast_hot, with means within 0.1 % of zero, and the drift bench gives the
same figures from the same samples. The rest at 12 dB (-1.0 to +1.3 %) is mostly M1/M2 beta
mismatch, which trim takes out with the common terms.

Design changes the budget points to
```````````````````````````````````

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Term
     - Largest share left after trim
     - Change
   * - gm2/gm1, charge sheet
     - 1.7 % from 8 to 12 uA at 12 dB, every corner; 1.7 % from slow_cold to slow_hot
     - more M2 overdrive cold (IB falling faster with temperature than beta); lower drain levels
       for the same ratios
   * - Follower offset
     - 1.3 % sigma at 0 dB, 1.0 % sigma on e(12 dB) - e(0 dB)
     - a smaller offset, sinks and loads first (doc/offset.rst)
   * - IOUT mirror
     - 0.86 % between 0 and 12 dB at fast_hot, 0.32 % at fast_cold (10 uA)
     - a code-independent conveyor mirror ratio (output drain voltage held against the ADC load)
   * - VC1 path drift
     - 0.47 % sigma at fast_hot, 0.15 % at slow_hot, all codes alike
     - offsets of the VC1 driver and of M3/M4 that move less from 27 C to 100 C
   * - Trim step
     - up to half a step, 0.4 %, on the balance of 0 and 12 dB
     - a finer trim LSB where the range allows
   * - Tap placement
     - +0.48 % at 12 dB, -0.06 % at 4 dB, by design
     - none; the taps are centred on the corners and inputs (tools/center_taps.py)
