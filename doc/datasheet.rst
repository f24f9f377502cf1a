Tayvo datasheet
===============

Tayvo is a programmable-gain current amplifier macro on IHP SG13G2, built from 1.2 V sg13_lv
devices. It takes the current of a laser-monitor photodiode and drives it, scaled by 0, 4, 8 or
12 dB, into the input of an ADC. The gain is set by two pins and trimmed by five, and a power-down
pin turns the macro off between samples. There is no logic and no register: every control is a
static pin.

The amplifier is a resistive mirror. M1 and M2 are matched NMOS devices with a common gate that
run in triode. The drain of M1 takes the input current and is held at VC1, and the drain of M2 is
held at VC2 by a current conveyor, which copies the M2 current to IOUT. For square-law devices

   I2 = (VC2/VC1) I1 - beta VC2 (VC2 - VC1) / 2

so the incremental gain is the ratio VC2/VC1 and the second term is a fixed output pedestal. Both
voltages are taps of one rppd ladder fed from VREF, so the gain is set by a resistor ratio. VC1 is
30 mV, and VC2 runs from 30 to about 120 mV over the four codes. The trim pins move the VC1 tap,
which scales every code alike.

Block diagram
-------------

::

               VREF                                            VDD
                |                                               |
     G1, G0 --[ladder]-- VC2 ---------------------------- Y [conveyor]--+-- IOUT --> ADC
     T4..T0 --[      ]-- VC1                                X |         +-- IMON (IOUT/4)
                          |                                   |
                      [vc1drv]-- S --[shifter M4]             |
                                          |                   |
     photodiode --> IN --[shifter M3, M3c]+-- G               |
                     |                        |               |
                     |                 gates of M1, M2        |
                     |                        |               |
                     +------ M1 drain    [mirror]    M2 drain +
                             sources of M1 and M2 at VSS

     [ibias]  reference that tracks the M1/M2 beta, start-up, cascode bias outputs,
              overdrive current into IN
     [pdctl]  power-down buffer, bias-ready gating, internal power-down PDI

The shifter closes the M1 gate loop, which puts IN at VC1 through the matched pair M3/M4, with S
held at the VC1 tap by the VC1 driver. The conveyor follower forces the M2 drain (X) to VC2 (Y),
and its dual-output cascode mirror delivers IOUT and a quarter-size copy on IMON. The mirror,
shifter and conveyor form the drawn core. Beside the photodiode current and IB, M1 carries an
overdrive current from the bias generator, which falls with temperature faster than the M1/M2
beta (at the slow corner 3.2 uA at -10 C and 0.5 uA at 100 C), so M2 keeps its drain end well
inverted in the cold without more G headroom at 100 C.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Type
     - Function
   * - IN
     - analog input
     - Photodiode current, sunk into the macro. Held at VC1 (30 mV).
   * - IOUT
     - analog output
     - Output current into the ADC input.
   * - IMON
     - analog output
     - One quarter of IOUT. Tie to VSS when unused.
   * - VREF
     - analog input
     - 0.5 V reference of the ladder. It draws no current while PD is high.
   * - G1, G0
     - digital input
     - Gain code (see the gain code table).
   * - T4 to T0
     - digital input
     - VC1 trim, offset binary, 16 is nominal.
   * - PD
     - digital input
     - Power-down, active high.
   * - VDD, VSS
     - supply
     - 1.2 V supply and ground. The ladder and the mirror share the VSS return.

.. list-table:: Gain codes
   :header-rows: 1

   * - G1
     - G0
     - Gain (dB)
     - Gain (A/A)
     - VC2 tap (units of 0.24 mV)
   * - 0
     - 0
     - 0
     - 1.000
     - 125
   * - 0
     - 1
     - 4
     - 1.585
     - 198
   * - 1
     - 0
     - 8
     - 2.512
     - 313
   * - 1
     - 1
     - 12
     - 3.981
     - 495

VC1 sits at tap 109 plus the trim code (tap 125 at the nominal code 16), so one trim step moves
every gain by about 0.8 % and the 32 codes span -12.8 to +12 %. The VC2 taps are placed to centre
the trimmed error of each code over the five corners and the 8 to 12 uA range, from trim runs
without mismatch (tools/center_taps.py).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -10
     - 27
     - 100
     - C
   * - VREF
     -
     - 0.5
     -
     - V
   * - Input current, DC
     -
     - 10
     -
     - uA
   * - Input signal, peak
     -
     -
     - 2
     - uA
   * - Input current, total
     - 8
     -
     - 12
     - uA
   * - Photodiode capacitance on IN
     -
     - 200
     -
     - fF
   * - IOUT load, rppd resistor in parallel with a cmim capacitor
     -
     - 2 and 1
     -
     - kohm, pF
   * - IMON load, rppd resistor
     -
     - 2
     -
     - kohm

Every characteristic is given for these loads. The testbenches drive VREF through 100 ohm and
every logic pin through 1 kohm with the supply as its high level. Process corners and supply and
temperature combine as follows.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors, capacitors
   * - tt
     - typical
     - 1.2
     - 27
     - typical
   * - slow_cold
     - ss
     - 1.08
     - -10
     - worst case
   * - slow_hot
     - ss
     - 1.08
     - 100
     - worst case
   * - fast_hot
     - ff
     - 1.32
     - 100
     - best case
   * - fast_cold
     - ff
     - 1.32
     - -10
     - best case

Electrical characteristics
--------------------------

Each figure is the least, typical and greatest value of one row of the sign-off run, over the five
corners and, for a row with mismatch, over its fixed-seed samples at each corner. Typical is
the tt value, or the median of the tt samples for a mismatch row. The limits are the
specification's. The netlist column gives the source of each figure. "extracted core" means that
the core (mirror, shifter, conveyor with its OTA) is simulated from its layout extraction with
wiring capacitance, and the VC1 driver, bias, ladder and power-down blocks from their schematics
with estimated wire loads. "schematic" means that the bench simulates schematics only. "model"
means the Python model. A row marked open is on the pending list; its reasons are given under
open rows.

.. begin generated characteristics

Generated by ``make datasheet`` (``python3 tools/datasheet.py``) from ``build/signoff/tayvo/spec/values.csv`` of ``signoff run signoff/tayvo.toml``.

.. list-table::
   :header-rows: 1
   :widths: 12 30 6 6 6 8 5 9 8 8

   * - Row
     - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Worst at
     - Netlist
     - Status
   * - function_typical
     - whole amplifier in a transient with the photodiode model, worst code, nominal trim
     - 0.5598
     - 0.5598
     - 0.5598
     - <= 12
     - %
     - tt
     - extracted core
     - met
   * - function
     - whole amplifier in a transient with the photodiode model, worst code, nominal trim
     - 0.3733
     - 0.5598
     - 1.331
     - <= 12
     - %
     - fast_cold
     - extracted core
     - met
   * - gain_error_trimmed
     - incremental gain error after trim, worst of the four codes, trim chosen at 1.2 V and 27 C
     - 0.0873
     - 0.5923
     - 1.968
     - <= 2.5
     - %
     - fast_hot
     - extracted core
     - met
   * - gain_error_untrimmed
     - incremental gain error before trim, worst of the four codes, printed only
     - 0.5714
     - 2.488
     - 9.889
     - printed (stretch)
     - %
     -
     - extracted core
     - stretch
   * - bandwidth
     - -3 dB bandwidth of IOUT over IN at 12 dB and 10 uA DC input
     - 10.9
     - 23.5
     - 33.55
     - >= 10
     - MHz
     - slow_hot
     - extracted core
     - met
   * - bandwidth_stretch
     - -3 dB bandwidth of IOUT over IN at 12 dB and 10 uA DC input
     - 10.9
     - 23.5
     - 33.55
     - >= 30 (stretch)
     - MHz
     - slow_hot
     - extracted core
     - stretch, missed
   * - thd
     - 2 uA peak at 100 kHz on 10 uA DC, 12 dB
     - -55.4
     - -54.83
     - -53.05
     - <= -40
     - dBc
     - slow_hot
     - extracted core
     - met
   * - supply_current
     - VDD plus VREF current at 12 dB with 10 uA DC input
     - 384.8
     - 384.8
     - 384.8
     - <= 400
     - uA
     - tt
     - extracted core
     - met
   * - powerdown_current
     - VDD plus VREF current in power-down
     - 0.428
     -
     - 0.428
     - <= 1
     - uA
     - fast_hot
     - extracted core
     - met
   * - wakeup
     - from power-down release until IOUT stays within 1 % of its value before power-down
     - 0.6613
     - 0.7873
     - 1.157
     - <= 2
     - us
     - slow_hot
     - extracted core
     - met
   * - startup
     - bias current reached after a supply ramp and after power-down release, the lower of the two
     - 7.81
     - 12.76
     - 16.75
     - >= 1
     - uA
     - slow_hot
     - extracted core
     - met
   * - pm_gate
     - phase margin of the M1 gate loop, worst code and input of 8, 10 and 12 uA
     - 63.6
     - 65.7
     - 70.96
     - >= 45
     - deg
     - fast_cold
     - extracted core
     - met
   * - pm_follower
     - phase margin of the conveyor follower loop with the ladder on Y, worst code
     - 61.64
     - 63.84
     - 65.88
     - >= 45
     - deg
     - fast_hot
     - extracted core
     - met
   * - pm_vc1
     - phase margin of the VC1 driver loop
     - 63.27
     - 67.09
     - 70.37
     - >= 45
     - deg
     - fast_cold
     - extracted core
     - met
   * - follower_offset
     - magnitude of X minus Y, worst of the four codes
     - 0.02146
     - 0.1631
     - 0.6119
     - <= 1.5
     - mV
     - fast_hot
     - extracted core
     - met
   * - model_agreement
     - Python model against the transistors, worst code
     - 0.02455
     - 0.0368
     - 0.05232
     - <= 0.1
     - dB
     - slow_cold
     - model
     - met
   * - noise_stretch
     - input-referred current noise at 1 MHz from .noise, 12 dB
     - 24.62
     - 24.62
     - 24.62
     - <= 5 (stretch)
     - pA/rtHz
     - tt
     - extracted core
     - stretch, missed

.. end generated characteristics

Gain
~~~~

The gain is the incremental gain, the change of IOUT over the change of IN. The table gives it at
10 uA after trim, with the trim code that the trim procedure chose at 1.2 V and 27 C. The plot
shows its error against the nominal gain over the input range, from chords of 0.2 uA.

.. begin generated gain

Generated by ``make datasheet`` from ``signoff sim signoff/tayvo.toml trim --corner CORNER --samples 0`` and the dc path of ``tools/plot_gain.py`` at each corner (extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - 0 dB
     - 4 dB
     - 8 dB
     - 12 dB
   * - tt
     - 16
     - 0.9999 (-0.01 %)
     - 1.5883 (+0.21 %)
     - 2.5224 (+0.42 %)
     - 4.0018 (+0.52 %)
   * - slow_hot
     - 16
     - 1.0014 (+0.14 %)
     - 1.5894 (+0.29 %)
     - 2.5196 (+0.31 %)
     - 3.9978 (+0.42 %)
   * - fast_hot
     - 17
     - 1.0050 (+0.50 %)
     - 1.5860 (+0.07 %)
     - 2.5082 (-0.15 %)
     - 3.9939 (+0.32 %)

.. end generated gain

.. image:: gain.png
   :alt: incremental gain error of each code against input current at three corners

Output pedestal
~~~~~~~~~~~~~~~

The second term of the mirror equation adds a current to IOUT that depends on the code but not
on the input. It is an offset of the output, not a gain error, and adds to the offset that the ADC
sees. The table comes from the Python model.

.. begin generated pedestal

Generated by ``make datasheet`` from the model bench of ``signoff run signoff/tayvo.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 dB (uA)
     - 4 dB (uA)
     - 8 dB (uA)
     - 12 dB (uA)
   * - fast_cold
     - 20.984
     - 31.583
     - 45.937
     - 63.007
   * - fast_hot
     - 10.344
     - 15.520
     - 22.437
     - 30.434
   * - slow_cold
     - 18.044
     - 27.176
     - 39.473
     - 53.726
   * - slow_hot
     - 8.444
     - 12.598
     - 18.100
     - 24.326
   * - tt
     - 15.037
     - 22.567
     - 32.693
     - 44.511

.. end generated pedestal

Frequency response
~~~~~~~~~~~~~~~~~~

The bandwidth is narrowest at slow_hot, where the gate loop and the follower are slowest. The
figures are at 10 uA DC input. The bandwidth falls as the input current rises, and at 12 uA DC it
is below 10 MHz at slow_hot. The specification's bandwidth limit applies at 12 dB. The lower codes
have less bandwidth, and at 0 dB it falls below the 12 dB limit at slow_hot.

.. begin generated bandwidth

Generated by ``make datasheet`` from ``signoff sim signoff/tayvo.toml ac --corner slow_hot --samples 0 --at code=0,1,2,3`` (extracted core).

.. list-table::
   :header-rows: 1

   * - Gain code
     - 0 dB
     - 4 dB
     - 8 dB
     - 12 dB
   * - -3 dB bandwidth at slow_hot (MHz)
     - 7.6
     - 8.8
     - 9.9
     - 10.9

.. end generated bandwidth

.. image:: ac.png
   :alt: IOUT over IN against frequency at each gain code, slow_hot

Distortion
~~~~~~~~~~

Distortion is measured with 2 uA peak at 100 kHz on 10 uA DC at 12 dB, over the last two periods
of a 30 us transient. The THD row sums the second to ninth harmonics. Harmonics below -140 dBc
are left out of the plot.

.. image:: thd.png
   :alt: spectrum of IOUT with a 100 kHz input at 12 dB

Design margins
--------------

These rows are the project's own. They hold the loops, bias windows and recovery times with
margin at every corner, so that the characteristics above hold with mismatch and extraction.

.. begin generated margins

Generated by ``make datasheet`` (``python3 tools/datasheet.py``) from ``build/signoff/tayvo/spec/values.csv`` of ``signoff run signoff/tayvo.toml``.

.. list-table::
   :header-rows: 1
   :widths: 12 30 6 6 6 8 5 9 8 8

   * - Row
     - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Worst at
     - Netlist
     - Status
   * - gain_error_trimmed_8ua
     - incremental gain error after trim at 8 uA input, worst of the four codes
     - 0.1257
     - 0.7102
     - 2.375
     - <= 2.5
     - %
     - slow_cold
     - extracted core
     - met
   * - gain_error_trimmed_12ua
     - incremental gain error after trim at 12 uA input, worst of the four codes
     - 0.1783
     - 0.9167
     - 2.778
     - <= 2.5
     - %
     - fast_hot
     - extracted core
     - open
   * - trim_code_margin
     - chosen trim code at least two codes from either end of its range, so the range keeps room for a part beyond the 20 samples
     - 6
     - 12.5
     - 15
     - >= 2
     - codes
     - tt
     - extracted core
     - met
   * - wakeup_ready_once
     - rising edges of the bias-ready signal in the timed wake
     - 1
     - 1
     - 1
     - 1
     -
     -
     - extracted core
     - met
   * - wakeup_ready_once_cold
     - rising edges of the bias-ready signal in the first wake, after a power-up with PD high
     - 1
     - 1
     - 1
     - 1
     -
     -
     - extracted core
     - met
   * - wakeup_cold
     - first wake after a power-up with PD high, until IOUT stays within 1 % of its settled value
     - 0.7992
     - 0.9632
     - 1.371
     - <= 2
     - us
     - slow_hot
     - extracted core
     - met
   * - wakeup_target
     - design target for the timed wake, a quarter inside the limit
     - 0.6613
     - 0.7873
     - 1.157
     - <= 1.5 (stretch)
     - us
     - slow_hot
     - extracted core
     - stretch, met
   * - supply_dip
     - VDD to 0.5 V for 1 us with PD low, from its return until IB and IOUT stay within 1 % of their levels before the dip
     - 0.7119
     - 0.7119
     - 1.424
     - <= 2
     - us
     - slow_hot
     - extracted core
     - met
   * - input_clamp_peak
     - peak of V(IN) over a supply ramp and a power-down release with 12 uA in
     - 0.2897
     - 0.3613
     - 0.4211
     - <= 0.6
     - V
     - slow_cold
     - extracted core
     - met
   * - pm_ibias
     - phase margin of the shunt loop that holds the ibias reference source at VTAP
     - 65.95
     - 74.55
     - 80.48
     - >= 45
     - deg
     - fast_cold
     - schematic
     - met
   * - gm_ibias
     - gain the ibias shunt loop can lose before it turns unstable; its open loop has one right-half-plane pole
     - 8.798
     - 9.337
     - 10.12
     - >= 6
     - dB
     - fast_hot
     - schematic
     - met
   * - ota_gain
     - OTA open-loop gain at 30 mV input, lowest over an output of 0.4 to 0.7 V
     - 75.67
     - 84.08
     - 86.8
     - >= 66
     - dB
     - slow_hot
     - schematic
     - met
   * - follower_offset_nominal
     - systematic X minus Y of the nominal devices, worst of the four codes
     - 0.004561
     - 0.01934
     - 0.1283
     - <= 0.3
     - mV
     - fast_hot
     - extracted core
     - met
   * - pm_follower_design
     - follower loop margin on the schematic, held so that the extracted core keeps 45
     - 61.64
     - 63.84
     - 65.88
     - >= 55
     - deg
     - fast_hot
     - extracted core
     - met
   * - window_ota_margin
     - Mx and shunt gates inside the output range of their OTAs, cascode VDS over VDSAT at the 12 dB window extremes
     - 104.5
     - 153.8
     - 153.8
     - >= 100
     - mV
     - fast_hot
     - extracted core
     - met
   * - window_follower_gain
     - follower OTA open-loop gain in place at the 12 dB window extremes
     - 74.25
     - 85.41
     - 88.69
     - >= 66
     - dB
     - slow_hot
     - extracted core
     - met
   * - window_m2_margin
     - M2 VDSAT over its VDS at 8 uA, tap 140, 12 dB
     - 161.2
     - 178.6
     - 220.7
     - >= 30
     - mV
     - slow_cold
     - extracted core
     - met
   * - window_follower_gain_0db
     - follower OTA open-loop gain in place at 0 dB, 8 uA, tap 140, where the Mx gate sits lowest
     - 67.39
     - 83.95
     - 86.37
     - >= 66
     - dB
     - fast_hot
     - extracted core
     - met
   * - window_g_headroom
     - G below VDD less 0.2 V at 12 uA, tap 109, 12 dB
     - 29.28
     - 224.2
     - 387.3
     - >= 0
     - mV
     - slow_hot
     - extracted core
     - met
   * - rx
     - X moving with the M2 current at 10 uA input, worst code
     - 0.0638
     - 0.1013
     - 0.8507
     - <= 10
     - ohm
     - fast_hot
     - extracted core
     - met
   * - m3_m4_drain
     - M3 drain less M4 drain, worst code; 1.5 mV moves VC1 by about 50 uV
     - 0.05719
     - 0.5916
     - 0.9927
     - <= 1.5
     - mV
     - slow_cold
     - extracted core
     - met
   * - gate_loop_gain
     - G over IN for a small input current step, about gm3 R_G, worst code
     - 32,416
     -
     - 32,416
     - >= 10,000
     -
     - slow_hot
     - extracted core
     - met
   * - booster_overshoot
     - overshoot of the M3/M4 drain error of the shifter booster after a 1 uA input step
     - 3.906
     - 4.133
     - 5.593
     - <= 10
     - %
     - slow_hot
     - schematic
     - met
   * - pm_ib_booster
     - phase margin of the boosters that hold the IB and IB4 unit drains at the replica level, the worse of the two
     - 85.7
     - 87.81
     - 89.85
     - >= 45
     - deg
     - fast_cold
     - extracted core
     - met
   * - pm_ota_booster
     - phase margin of the OTA cascode boosters with the core's wiring loads, worst of the two boosters, two inputs and three output levels
     - 61.83
     - 64.78
     - 68.25
     - >= 45
     - deg
     - fast_cold
     - schematic
     - met
   * - gm_ota_booster
     - gain margin of the OTA cascode boosters, as pm_ota_booster; with no -180 degree crossing below 20 GHz, the loop loss at 20 GHz
     - 63.43
     - 65.15
     - 66.4
     - >= 10
     - dB
     - slow_cold
     - schematic
     - met
   * - output_mirror
     - incremental IOUT over the X current of the conveyor mirror into the ADC load, off one-to-one, worst code
     - 0.1438
     - 0.2024
     - 0.6124
     - <= 2
     - %
     - fast_hot
     - model
     - met

.. end generated margins

Power-down and wake-up
----------------------

While PD is high, every branch is cut by a short-channel switch, the ladder is opened at its top
so VREF carries no current, and G is pulled to VDD, so M1 sinks the photodiode current and IN
stays near VSS. The power-down current is the sum of the VDD and VREF currents.

After PD falls, the bias reference starts from PD directly and raises its ready signal once its
current is up. Ready releases the internal power-down PDI. The VC1 driver takes S before the
shifter bias reaches it, G comes down from VDD through M3, and the follower takes X to VC2. The
wake-up time runs from PD falling to the point after which IOUT stays within 1 % of its value
before power-down. The first wake after a power-up with PD high is timed separately
(``wakeup_cold``). A supply dip with PD low drops ready and restarts the bias, and the recovery
time after the dip is given by ``supply_dip``.

PD must stay high while VDD ramps. The testbenches ramp VDD in 0.5 us with PD high and release
PD 0.5 us after the ramp.

.. image:: wakeup.png
   :alt: V(IN), V(S) and IOUT from PD release at slow_hot

The trace comes from the wakeup testbench at slow_hot, the slowest corner
(``signoff sim signoff/tayvo.toml wakeup --corner slow_hot --samples 0``, extracted core).

Trim
----

Trim removes the errors that are common to every code: the M3/M4 and VC1 driver offsets, the
offset of the bias outputs, the M1/M2 beta mismatch and the mirror ratio. It is chosen once per
part at 1.2 V and 27 C and then held over supply and temperature. Errors that differ between codes,
such as the follower offset, are not trimmable.

The procedure is:

#. Power the part at 1.2 V and 27 C with PD low and the trim pins at 16.
#. Measure the incremental gain at 0 dB and at 12 dB around 10 uA, for example from two input
   currents 0.2 uA apart.
#. Since every gain scales as 1/VC1, the expected code is 125 (r0 + r3)/2 - 109, rounded, where
   r0 and r3 are the two gains over their nominal values. Measure both gains at that code and at
   its two neighbours.
#. Write the measurements to a CSV file with one line a measurement: trim code, gain code, gain.
   Then run

   ::

      python3 -m tayvo.trim --measured FILE

   It prints the trim code whose worse error of the 0 and 12 dB gains is smallest (a tie goes to
   the code nearer 16) and the expected worst error at that code.
#. Program T4 to T0 with that code.

The trim testbench of the sign-off run follows the same steps on each corner and mismatch sample
at 1.2 V and 27 C, then measures all four codes at the corner's own supply and temperature. Its
rows (``gain_error_trimmed`` and the rows at 8 and 12 uA) give the error after trim, and
``gain_error_untrimmed`` the error at the nominal code.

Input noise
-----------

The input-referred current noise is an estimate from ngspice's small-signal noise analysis
(``.noise``) at the operating point, at 12 dB and 10 uA, with every device noise of the kit's
models. It is not a transient noise simulation. The noise voltage on IN is turned into current by
the output conductance of M1 (about I1/VC1), so M3, M4, the VC1 driver and the VC1 tap dominate.
The specification's stretch row asks for 5 pA/rtHz at 1 MHz. The estimate is listed under
``noise_stretch`` in the characteristics and is not met.

.. image:: noise.png
   :alt: input-referred current noise density against frequency, tt

Layout
------

The core (mirror, shifter and conveyor with its OTA) is one drawn cell. M1 and M2 are placed in
common centroid with dummies, and every other matched pair is interleaved. The other blocks are
schematics in this release. The floorplan, matching and verification of the cell are described in
the core layout document.

.. begin generated layout

The core covers 36,438 um2 as LVS reports it, with 1,475 fF of extracted wiring capacitance (``signoff run signoff/core.toml``, verdict PASS).

.. end generated layout

.. image:: layout.png
   :alt: core layout

Open rows
---------

These rows are unmet or not yet measured. A stretch row is printed and gates nothing. Each
binding row listed here stays open, and no release is made while one does.

.. begin generated open

Generated by ``make datasheet`` (``python3 tools/datasheet.py``) from ``build/signoff/tayvo/spec/values.csv`` of ``signoff run signoff/tayvo.toml``. Reasons are those of the pending list.

* ``gain_error_untrimmed`` (stretch, printed only): stretch, worst 9.889 % at fast_cold.
* ``bandwidth_stretch`` (stretch, at least 30 MHz): missed, worst 10.9 MHz at slow_hot.
* ``noise_stretch`` (stretch, at most 5 pA/rtHz): missed, worst 24.62 pA/rtHz at tt.
* ``gain_error_trimmed_12ua`` (binding, at most 2.5 %): open, worst 2.778 % at fast_hot. Missed at fast_hot (2.78 %, sample 4, 3 of 100 samples over 2.5 %), extracted core, CI runs on 9c6ce47 and 93abb22; every miss is the 12 dB code at fast_hot and 12 uA, which rises 1.35 to 1.68 % from 8 to 12 uA (trim bench without mismatch) from M2's drain-end inversion, with the sample's follower offset on top; attempts in the design failures: M1/M2 W/L 5.8 and the wider IOUT mirror (gain over the input range), the re-centred taps (stale VC2 taps), more M2 overdrive by VTAP and by IB (the 12 dB code at 8 and 12 uA), the resized follower OTA (follower offset), a VTAP that falls with temperature, a resistor at IN and the overdrive source now built (the 12 dB code between samples); more overdrive at 100 C has no G headroom at slow_hot.
* ``wakeup_target`` (stretch, at most 1.5 us): met, worst 1.157 us at slow_hot.

.. end generated open

The pending list also holds a miss that has no row of its own:

* Gain error after trim at the crossings of the supply and temperature ranges (binding, at most
  2.5 %): missed by the 12 dB code at slow_cold_high at 8 uA (3.33 %), fast_hot_low at 12 uA
  (2.90 %) and fast_mos_wcs at 8 uA (2.52 %), crossings document, Trim bench at the crossings.
