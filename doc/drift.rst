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

Written by ``python3 -m tayvo.model_records budget``. Each corner's trim bench ran without mismatch (``signoff sim signoff/tayvo.toml trim --corner C --samples 0``), and the mirror_gm bench at the code it chose (``--at trim=CODE``), both on the extracted core. Columns are gain in dB over input in uA, figures in % of the gain. With their cross products the terms add up to the mirror_gm bench's own chord error, which meets the trim bench within 0.04 % at tt, 0.00 % at slow_cold, 0.05 % at slow_hot, 0.05 % at fast_hot, 0.00 % at fast_cold.

tt, trim code 16 (runs ``build/budget/trim_tt`` and ``build/budget/mirror_gm_tt``):

=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
term                     0/8    0/10   0/12   4/8    4/10   4/12   8/8    8/10   8/12   12/8   12/10  12/12
=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tap placement            +0.00  +0.00  +0.00  -0.06  -0.06  -0.06  -0.31  -0.31  -0.31  -0.53  -0.53  -0.53
trim step                +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00
ladder                   -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01
VC1 path                 +0.09  +0.09  +0.09  +0.09  +0.09  +0.09  +0.09  +0.09  +0.09  +0.09  +0.09  +0.09
follower                 +0.07  +0.06  +0.06  +0.04  +0.04  +0.03  +0.02  +0.02  +0.02  +0.01  +0.01  +0.01
gm2/gm1 over V(X)/V(IN)  +0.00  +0.00  +0.00  +0.16  +0.28  +0.39  +0.25  +0.60  +0.90  +0.08  +0.81  +1.45
gate loop                -0.01  -0.02  -0.02  -0.01  -0.02  -0.02  -0.01  -0.02  -0.02  -0.01  -0.02  -0.02
RX                       -0.01  -0.01  -0.01  -0.00  -0.01  -0.01  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00
IOUT mirror              -0.11  -0.14  -0.16  -0.15  -0.12  -0.08  +0.03  +0.07  +0.10  +0.16  +0.20  +0.26
input share, rest        -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00
cross products           -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00
sum of the terms         +0.03  -0.01  -0.04  +0.05  +0.21  +0.35  +0.06  +0.44  +0.76  -0.21  +0.56  +1.24
trim bench               +0.03  -0.01  -0.04  +0.06  +0.21  +0.36  +0.04  +0.42  +0.75  -0.25  +0.52  +1.21
sum less trim bench      -0.00  -0.00  -0.00  -0.01  -0.01  -0.01  +0.02  +0.02  +0.02  +0.04  +0.04  +0.03
=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

slow_cold, trim code 16 (runs ``build/budget/trim_slow_cold`` and ``build/budget/mirror_gm_slow_cold``):

=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
term                     0/8    0/10   0/12   4/8    4/10   4/12   8/8    8/10   8/12   12/8   12/10  12/12
=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tap placement            +0.00  +0.00  +0.00  -0.06  -0.06  -0.06  -0.31  -0.31  -0.31  -0.53  -0.53  -0.53
trim step                +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00
ladder                   -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00
VC1 path                 +0.08  +0.08  +0.07  +0.08  +0.08  +0.07  +0.08  +0.08  +0.07  +0.08  +0.08  +0.07
follower                 +0.01  +0.01  +0.01  +0.00  +0.00  +0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00
gm2/gm1 over V(X)/V(IN)  +0.00  +0.00  +0.00  +0.05  +0.18  +0.29  -0.06  +0.27  +0.56  -0.71  -0.02  +0.60
gate loop                -0.02  -0.03  -0.04  -0.02  -0.03  -0.04  -0.02  -0.03  -0.04  -0.02  -0.03  -0.04
RX                       -0.01  -0.01  -0.01  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00
IOUT mirror              +0.07  +0.07  +0.08  +0.09  +0.09  +0.09  +0.09  +0.10  +0.10  +0.12  +0.14  +0.18
input share, rest        -0.01  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01
cross products           +0.00  +0.00  -0.00  -0.00  +0.00  +0.00  -0.00  -0.00  -0.00  +0.00  -0.00  -0.00
sum of the terms         +0.12  +0.12  +0.11  +0.14  +0.25  +0.35  -0.24  +0.08  +0.37  -1.08  -0.37  +0.27
trim bench               +0.12  +0.12  +0.11  +0.14  +0.25  +0.35  -0.24  +0.08  +0.37  -1.08  -0.37  +0.27
sum less trim bench      -0.00  -0.00  -0.00  +0.00  -0.00  +0.00  -0.00  -0.00  +0.00  -0.00  +0.00  -0.00
=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

slow_hot, trim code 16 (runs ``build/budget/trim_slow_hot`` and ``build/budget/mirror_gm_slow_hot``):

=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
term                     0/8    0/10   0/12   4/8    4/10   4/12   8/8    8/10   8/12   12/8   12/10  12/12
=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tap placement            +0.00  +0.00  +0.00  -0.06  -0.06  -0.06  -0.31  -0.31  -0.31  -0.53  -0.53  -0.53
trim step                +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00  +0.00
ladder                   -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00
VC1 path                 +0.16  +0.15  +0.14  +0.16  +0.15  +0.14  +0.16  +0.15  +0.14  +0.16  +0.15  +0.14
follower                 +0.18  +0.17  +0.17  +0.10  +0.09  +0.09  +0.05  +0.05  +0.04  +0.02  +0.02  +0.02
gm2/gm1 over V(X)/V(IN)  +0.00  +0.00  +0.00  +0.05  +0.19  +0.30  +0.03  +0.39  +0.69  -0.26  +0.52  +1.15
gate loop                -0.03  -0.04  -0.11  -0.03  -0.04  -0.11  -0.03  -0.04  -0.11  -0.03  -0.04  -0.11
RX                       -0.03  -0.03  -0.03  -0.02  -0.02  -0.02  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01
IOUT mirror              -0.10  -0.11  -0.11  -0.07  -0.03  +0.01  +0.08  +0.12  +0.15  +0.23  +0.37  +0.61
input share, rest        -0.01  -0.01  -0.02  -0.01  -0.01  -0.02  -0.01  -0.01  -0.02  -0.01  -0.01  -0.02
cross products           -0.00  -0.00  -0.00  -0.00  +0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00
sum of the terms         +0.17  +0.13  +0.04  +0.13  +0.28  +0.34  -0.05  +0.33  +0.58  -0.42  +0.46  +1.24
trim bench               +0.18  +0.13  +0.06  +0.14  +0.29  +0.34  -0.08  +0.31  +0.57  -0.47  +0.42  +1.21
sum less trim bench      -0.00  -0.00  -0.01  -0.01  -0.01  +0.00  +0.02  +0.01  +0.01  +0.05  +0.04  +0.04
=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

fast_hot, trim code 17 (runs ``build/budget/trim_fast_hot`` and ``build/budget/mirror_gm_fast_hot``):

=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
term                     0/8    0/10   0/12   4/8    4/10   4/12   8/8    8/10   8/12   12/8   12/10  12/12
=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tap placement            +0.00  +0.00  +0.00  -0.06  -0.06  -0.06  -0.31  -0.31  -0.31  -0.53  -0.53  -0.53
trim step                -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79
ladder                   -0.02  -0.02  -0.02  -0.03  -0.03  -0.03  -0.05  -0.05  -0.05  -0.05  -0.05  -0.05
VC1 path                 +0.41  +0.40  +0.39  +0.41  +0.40  +0.39  +0.41  +0.40  +0.39  +0.41  +0.40  +0.39
follower                 +0.43  +0.43  +0.42  +0.25  +0.24  +0.24  +0.14  +0.14  +0.14  +0.08  +0.08  +0.08
gm2/gm1 over V(X)/V(IN)  +0.00  +0.00  -0.00  +0.22  +0.35  +0.45  +0.46  +0.81  +1.10  +0.63  +1.37  +1.98
gate loop                -0.06  -0.08  -0.09  -0.06  -0.07  -0.09  -0.06  -0.07  -0.09  -0.06  -0.07  -0.09
RX                       -0.06  -0.06  -0.05  -0.02  -0.02  -0.02  -0.01  -0.01  -0.01  -0.01  -0.01  -0.01
IOUT mirror              +0.77  +0.62  +0.50  +0.20  +0.08  -0.02  -0.18  -0.22  -0.22  -0.14  -0.01  +0.17
input share, rest        -0.01  -0.01  -0.01  -0.01  -0.01  -0.02  -0.01  -0.01  -0.02  -0.01  -0.01  -0.02
cross products           -0.01  -0.01  -0.01  -0.00  -0.00  -0.01  -0.00  -0.01  -0.01  -0.01  -0.01  -0.02
sum of the terms         +0.66  +0.49  +0.34  +0.09  +0.07  +0.05  -0.42  -0.14  +0.11  -0.48  +0.37  +1.13
trim bench               +0.66  +0.50  +0.34  +0.09  +0.07  +0.05  -0.44  -0.15  +0.10  -0.53  +0.32  +1.09
sum less trim bench      -0.01  -0.01  -0.00  +0.00  +0.00  -0.00  +0.02  +0.02  +0.01  +0.05  +0.04  +0.04
=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

fast_cold, trim code 17 (runs ``build/budget/trim_fast_cold`` and ``build/budget/mirror_gm_fast_cold``):

=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
term                     0/8    0/10   0/12   4/8    4/10   4/12   8/8    8/10   8/12   12/8   12/10  12/12
=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tap placement            +0.00  +0.00  +0.00  -0.06  -0.06  -0.06  -0.31  -0.31  -0.31  -0.53  -0.53  -0.53
trim step                -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79  -0.79
ladder                   -0.01  -0.01  -0.01  -0.01  -0.01  -0.01  -0.02  -0.02  -0.02  -0.02  -0.02  -0.02
VC1 path                 +0.08  +0.08  +0.08  +0.08  +0.08  +0.08  +0.08  +0.08  +0.08  +0.08  +0.08  +0.08
follower                 +0.06  +0.06  +0.06  +0.04  +0.03  +0.03  +0.02  +0.02  +0.02  +0.01  +0.01  +0.01
gm2/gm1 over V(X)/V(IN)  -0.00  -0.01  -0.01  +0.33  +0.45  +0.55  +0.70  +1.02  +1.31  +0.91  +1.60  +2.22
gate loop                -0.01  -0.01  -0.02  -0.01  -0.01  -0.02  -0.01  -0.01  -0.02  -0.01  -0.01  -0.02
RX                       -0.01  -0.01  -0.01  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00
IOUT mirror              +0.13  +0.05  -0.02  -0.26  -0.28  -0.30  -0.23  -0.17  -0.12  +0.07  +0.12  +0.18
input share, rest        -0.00  -0.00  -0.00  -0.00  +0.00  -0.00  +0.00  -0.00  -0.00  -0.00  -0.00  -0.00
cross products           -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.00  -0.01  -0.01  -0.01  -0.02  -0.02
sum of the terms         -0.56  -0.64  -0.71  -0.69  -0.60  -0.52  -0.57  -0.21  +0.13  -0.29  +0.44  +1.10
trim bench               -0.55  -0.64  -0.71  -0.69  -0.61  -0.52  -0.58  -0.21  +0.13  -0.29  +0.44  +1.10
sum less trim bench      -0.00  -0.00  +0.00  +0.00  +0.00  -0.00  +0.00  -0.00  +0.00  -0.00  +0.00  +0.00
=======================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

Where the ratio gm2/gm1 of the 12 dB code departs from V(X)/V(IN), from the same runs: the ratio, then its shares, each the change when the mirror_gm bench takes one more effect out of the model card of M1 and M2 alone (mobility reduction, velocity saturation, series resistance), the charge sheet being what is left; then M2's saturation voltage over its drain level, in mV and in UT, and its overdrive over VT. Shares in %.

=========  ==  ========  ============  ========  ========  ========  =========  =========  ============
corner     uA  gm ratio  charge sheet  mobility  series R  velocity  margin mV  margin UT  overdrive mV
=========  ==  ========  ============  ========  ========  ========  =========  =========  ============
tt         8   +0.08     -4.58         +3.39     +1.58     -0.31     200.8      7.8        382.2
tt         10  +0.81     -4.02         +3.54     +1.61     -0.32     220.3      8.5        411.6
tt         12  +1.45     -3.55         +3.69     +1.64     -0.33     240.2      9.3        441.3
slow_cold  8   -0.71     -5.83         +4.07     +1.69     -0.65     181.5      8.0        368.6
slow_cold  10  -0.02     -5.32         +4.24     +1.74     -0.68     197.1      8.7        392.7
slow_cold  12  +0.60     -4.89         +4.41     +1.78     -0.70     212.9      9.4        417.2
slow_hot   8   -0.26     -3.41         +2.35     +0.96     -0.16     238.2      7.4        416.8
slow_hot   10  +0.52     -2.81         +2.51     +0.98     -0.17     268.0      8.3        462.2
slow_hot   12  +1.15     -2.35         +2.66     +1.00     -0.17     298.5      9.3        508.3
fast_hot   8   +0.63     -3.24         +2.54     +1.42     -0.09     244.9      7.6        425.2
fast_hot   10  +1.37     -2.67         +2.70     +1.44     -0.10     273.9      8.5        468.5
fast_hot   12  +1.98     -2.22         +2.84     +1.46     -0.10     303.8      9.4        512.7
fast_cold  8   +0.91     -5.31         +4.15     +2.47     -0.40     189.0      8.3        374.9
fast_cold  10  +1.60     -4.80         +4.29     +2.52     -0.41     204.7      9.0        398.0
fast_cold  12  +2.22     -4.35         +4.42     +2.56     -0.42     220.7      9.7        421.5
=========  ==  ========  ============  ========  ========  ========  =========  =========  ============

slow_hot under mismatch: the first 10 of the trim bench's 20 samples (``build/trim_samples/slow_hot``), and the mirror_gm bench with the same samples at each one's trim code (``build/budget/mirror_gm_slow_hot_trimmed``). Both benches draw the amplifier's devices alike, so the samples match. The sum of the terms (the mirror_gm bench's error) and the trim bench's error at 0 and 12 dB (10 uA), the worst miss over the 12 points, the follower at 0 and 12 dB, the VC1 path, its drift from 1.2 V, 27 C at nominal trim (``mirror_gm_slow_hot_samples`` and ``_point_samples``), and the rest at 12 dB, which holds M1/M2 mismatch. Figures in %.

======  ====  ======  =======  ======  =======  ==========  =======  ========  ========  =========  =======
sample  code  e0 sum  e0 trim  e3 sum  e3 trim  worst miss  foll. 0  foll. 12  VC1 path  VC1 drift  rest 12
======  ====  ======  =======  ======  =======  ==========  =======  ========  ========  =========  =======
1       18    +0.79   +0.79    +0.02   -0.03    0.05        +1.61    +0.38     +0.86     -0.07      +0.90
2       12    -0.46   -0.45    -0.26   -0.30    0.05        +0.49    +0.10     -3.70     -0.33      +0.44
3       15    -1.03   -1.03    +0.93   +0.88    0.06        -1.06    -0.29     +0.10     +0.11      +0.02
4       17    -0.69   -0.69    +1.23   +1.18    0.05        -1.82    -0.48     +1.89     +0.19      +0.74
5       15    +0.24   +0.24    +0.90   +0.86    0.05        -0.40    -0.13     +0.81     +0.38      -0.36
6       11    +0.03   +0.03    +1.51   +1.48    0.04        -1.43    -0.39     -3.84     +0.28      +1.76
7       14    -0.21   -0.21    +1.56   +1.51    0.05        -1.25    -0.35     +0.42     +0.21      -0.50
8       19    +0.60   +0.60    -0.07   -0.11    0.05        +1.48    +0.35     +1.29     +0.19      +0.51
9       15    -0.00   +0.00    +0.39   +0.35    0.05        +0.66    +0.14     -1.35     +0.02      -0.14
10      19    +0.37   +0.38    +0.07   +0.03    0.05        +1.09    +0.25     +1.43     +0.16      +1.41
======  ====  ======  =======  ======  =======  ==========  =======  ========  ========  =========  =======

=================================  ==============
10 uA                              mean / sigma %
=================================  ==============
VC1 path drift, mirror_gm          +0.11 / 0.20
VC1 path drift, drift bench        +0.11 / 0.21
follower at 0 dB                   -0.06 / 1.28
follower at 12 dB                  -0.04 / 0.32
e(12 dB) - e(0 dB), first samples  +0.62 / 1.06
e(12 dB) - e(0 dB), all samples    +0.35 / 0.98
=================================  ==============

fast_hot under mismatch: the first 10 of the trim bench's 20 samples (``build/trim_samples/fast_hot``), and the mirror_gm bench with the same samples at each one's trim code (``build/budget/mirror_gm_fast_hot_trimmed``). Both benches draw the amplifier's devices alike, so the samples match. The sum of the terms (the mirror_gm bench's error) and the trim bench's error at 0 and 12 dB (10 uA), the worst miss over the 12 points, the follower at 0 and 12 dB, the VC1 path, its drift from 1.2 V, 27 C at nominal trim (``mirror_gm_fast_hot_samples`` and ``_point_samples``), and the rest at 12 dB, which holds M1/M2 mismatch. Figures in %.

======  ====  ======  =======  ======  =======  ==========  =======  ========  ========  =========  =======
sample  code  e0 sum  e0 trim  e3 sum  e3 trim  worst miss  foll. 0  foll. 12  VC1 path  VC1 drift  rest 12
======  ====  ======  =======  ======  =======  ==========  =======  ========  ========  =========  =======
1       19    +1.09   +1.10    -0.14   -0.18    0.05        +1.93    +0.45     +1.01     +0.07      +0.94
2       13    +0.46   +0.47    +0.24   +0.20    0.04        +0.65    +0.14     -2.93     +0.18      +0.52
3       15    +0.20   +0.20    +1.83   +1.78    0.05        -0.93    -0.26     +0.51     +0.60      +0.03
4       18    +0.47   +0.48    +2.01   +1.97    0.05        -1.52    -0.42     +2.88     +0.98      +0.83
5       16    +1.07   +1.08    +1.36   +1.32    0.05        -0.10    -0.06     +1.60     +1.19      -0.36
6       12    +0.06   +0.07    +0.94   +0.91    0.04        -1.02    -0.29     -4.04     +0.17      +1.65
7       15    -0.68   -0.67    +0.46   +0.42    0.05        -0.82    -0.24     -0.30     -0.22      -0.48
8       19    +1.56   +1.57    +0.50   +0.45    0.05        +1.73    +0.41     +1.27     +0.46      +0.61
9       16    +0.62   +0.63    +0.38   +0.34    0.05        +0.95    +0.21     -0.95     +0.38      -0.15
10      20    +0.95   +0.96    +0.22   +0.18    0.05        +1.39    +0.32     +1.96     +0.56      +1.43
======  ====  ======  =======  ======  =======  ==========  =======  ========  ========  =========  =======

=================================  ==============
10 uA                              mean / sigma %
=================================  ==============
VC1 path drift, mirror_gm          +0.44 / 0.42
VC1 path drift, drift bench        +0.43 / 0.41
follower at 0 dB                   +0.23 / 1.26
follower at 12 dB                  +0.03 / 0.32
e(12 dB) - e(0 dB), first samples  +0.15 / 1.06
e(12 dB) - e(0 dB), all samples    -0.08 / 0.97
=================================  ==============

Failures: none.

CPU time of the record: 2678 s, not counting the runs it found in build/.

.. end budget

The 12 dB code's rise with input
````````````````````````````````

The largest nominal residual is the rise of the 12 dB error from 8 to 12 uA, 1.35 to 1.68 % in
the trim bench at the five corners (1.46 % at tt). The budget puts nearly all of it in gm2/gm1:
at tt that term goes from +0.08 to +1.45 %, while every other term moves by 0.1 % or less. The
shares show that the charge sheet sets it. At 12 dB, M2's drain sits at 119 mV, and its
saturation voltage only 201 to 240 mV above that (7.8 to 9.3 UT) at tt, so the inversion charge
at its drain end is a fraction of that at its source. There gm no longer grows as beta VD, and
gm2/gm1 falls 4.6 % short of V(X)/V(IN) at 8 uA and 3.6 % at 12 uA. Mobility reduction (+3.4
to +3.7 %) and series resistance (+1.6 %) pull the other way, but change by only 0.3 and 0.1 %
from 8 to 12 uA, while the charge-sheet share changes by 1.0 %. Velocity saturation is 0.3 % and
flat.

The temperature move between the slow corners has the same cause, and the overdrive current of
the bias generator takes most of it out. At 12 dB and 10 uA, gm2/gm1 is -0.02 % at slow_cold and
+0.52 % at slow_hot, and the charge-sheet share -5.32 and -2.81 %. Without the overdrive current
these were -1.52 and +0.21 % and -6.50 and -3.08 % (design failures, The 12 dB code between
samples), because at -10 C the photodiode current is a smaller share of what M1 carries. The
overdrive current, 3.2 uA at slow_cold and 0.5 uA at slow_hot, raises M2's overdrive at slow_cold
from 345 to 393 mV and its drain margin from 165 to 197 mV, while at slow_hot they move by less
than 20 mV. A tap moves every input and corner alike, so what is left of the slope from 8 to
12 uA is not for the taps to remove:

* More overdrive at 100 C. G at slow_hot has 29 mV of headroom left at 12 uA and tap 109, and
  the bandwidth there is 10.9 MHz against 10.
* Lower drain levels for the same ratios. The charge-sheet share scales with VC2 - VC1, so
  scaling the ladder taps down shrinks it in proportion, while the offsets of the follower and
  the VC1 path grow in the same proportion as shares of the gain.
* The tap placement of the 12 dB code (-0.53 %) takes the middle of the range over the corners
  and inputs.

The IOUT mirror
```````````````

The conveyor mirror's ratio depends on the code at fast_hot: there it is +0.62 % at 0 dB and
-0.01 % at 12 dB (10 uA), at fast_cold +0.05 and +0.12 %, and it falls with input at 0 dB (+0.77
to +0.50 % from 8 to 12 uA at fast_hot). Trim takes out its common part, and the rest (0.6 %
between codes at fast_hot) is the largest code-dependent term there after gm2/gm1.
The testbench reads the ratio as dIOUT/dI2, but does not split it further; the mirror's output
conductance against the ADC load and the drain voltages of its input and output sides are the
suspects, and are for the lead's design change.

Mismatch
````````

The trim bench and the mirror_gm bench instantiate the same amplifier, and signoff gives sample
N the seed N, so the two benches draw the same devices in each sample. A check bore this out:
on earlier runs the trim codes that the mirror_gm bench's gains at 1.2 V, 27 C and nominal trim
call for (by 1/VC1 scaling) matched the trim bench's in 18 of the 20 samples compared, the first
ten at slow_hot and at fast_hot, and the other two were one code apart. The budget under
mismatch therefore runs the mirror_gm bench on the trim bench's first ten samples at each one's
own trim code and compares sample by sample. The follower and the VC1 path are read from the
sample's own nodes. The mirror copy that gives gm2/gm1 is an instance of spice/mirror.spice and
draws mismatch of its own in these runs (``signoff/pending``, mirror_gm_replica), so the rest
holds the M1/M2 mismatch and, with the opposite sign, the copy's own draw. The drift of the VC1 path is taken at nominal trim,
from the same samples at 1.2 V, 27 C and at the corner, by the mirror_gm and drift benches.

In all twenty samples the sum meets the trim bench within 0.06 % at every code and input. Two
mismatch terms dominate what trim leaves. The follower offset is a share of VC2, so it lands
four times harder on 0 dB than on 12 dB: its sigma is 1.28 % at 0 dB and 0.32 % at 12 dB at
slow_hot (1.26 and 0.32 % at fast_hot), and it sets the spread of e(12 dB) - e(0 dB), 1.0 %
sigma in both benches. The VC1 path moves every code alike between the trim point and the
corner: its drift is +0.11 % mean and 0.20 % sigma at slow_hot and +0.44 % mean and 0.42 % sigma
at fast_hot, and the drift bench gives the same figures from the same samples. Fast_hot sample 4,
the worst at 10 uA in the trim runs (1.97 %), has both: a follower term of -1.52 % at 0 dB, so
trim leaves its 12 dB code high, and a VC1 path drift of +0.98 %. The rest at 12 dB (-0.50 to
+1.76 %) is mostly M1/M2 beta mismatch, which trim takes out with the common terms.

Design changes the budget points to
```````````````````````````````````

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Term
     - Largest share left after trim
     - Change
   * - gm2/gm1, charge sheet
     - 1.35 to 1.68 % from 8 to 12 uA at 12 dB; 0.5 % from slow_cold to slow_hot (10 uA)
     - the overdrive current into IN is built and took the move between slow_cold and slow_hot
       from 1.7 to 0.5 %; more overdrive at 100 C or lower drain levels for the same ratios
   * - Follower offset
     - 1.3 % sigma at 0 dB, 1.0 % sigma on e(12 dB) - e(0 dB)
     - a smaller offset, sinks and loads first (doc/offset.rst)
   * - IOUT mirror
     - 0.63 % between 0 and 12 dB at fast_hot, 0.07 % at fast_cold (10 uA)
     - a code-independent conveyor mirror ratio (output drain voltage held against the ADC load)
   * - VC1 path drift
     - 0.42 % sigma and +0.44 % mean at fast_hot, 0.20 % sigma at slow_hot, all codes alike
     - offsets of the VC1 driver and of M3/M4 that move less from 27 C to 100 C
   * - Trim step
     - up to half a step, 0.4 %, on the balance of 0 and 12 dB
     - a finer trim LSB where the range allows
   * - Tap placement
     - -0.53 % at 12 dB, -0.31 % at 8 dB, -0.06 % at 4 dB, by design
     - none; the taps are centred on the corners and inputs (tools/center_taps.py)
