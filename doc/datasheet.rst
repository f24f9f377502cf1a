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

     [ibias]  reference that tracks the M1/M2 beta, start-up, cascode bias outputs
     [pdctl]  power-down buffer, bias-ready gating, internal power-down PDI

The shifter closes the M1 gate loop, which puts IN at VC1 through the matched pair M3/M4, with S
held at the VC1 tap by the VC1 driver. The conveyor follower forces the M2 drain (X) to VC2 (Y),
and its dual-output cascode mirror delivers IOUT and a quarter-size copy on IMON. The mirror,
shifter and conveyor form the drawn core.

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
     - 199
   * - 1
     - 0
     - 8
     - 2.512
     - 317
   * - 1
     - 1
     - 12
     - 3.981
     - 506

VC1 sits at tap 109 plus the trim code (tap 125 at the nominal code 16), so one trim step moves
every gain by about 0.8 % and the 32 codes span -12.8 to +12 %. The VC2 taps are placed slightly
above the ideal ratio to cancel the typical error of each code.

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

Not yet generated: ``make datasheet`` fills this part from the sign-off run.

.. end generated characteristics

Gain
~~~~

The gain is the incremental gain, the change of IOUT over the change of IN. The table gives it at
10 uA after trim, with the trim code that the trim procedure chose at 1.2 V and 27 C. The plot
shows its error against the nominal gain over the input range, from chords of 0.2 uA.

.. begin generated gain

Not yet generated: ``make datasheet`` fills this part from the sign-off run.

.. end generated gain

.. image:: gain.png
   :alt: incremental gain error of each code against input current at three corners

Output pedestal
~~~~~~~~~~~~~~~

The second term of the mirror equation adds a current to IOUT that depends on the code but not
on the input. It is an offset of the output, not a gain error, and adds to the offset that the ADC
sees. The table comes from the Python model.

.. begin generated pedestal

Not yet generated: ``make datasheet`` fills this part from the sign-off run.

.. end generated pedestal

Frequency response
~~~~~~~~~~~~~~~~~~

The bandwidth is narrowest at slow_hot, where the gate loop and the follower are slowest. The
specification's bandwidth limit applies at 12 dB. The lower codes have less bandwidth, and at
0 dB it falls below the 12 dB limit at slow_hot.

.. begin generated bandwidth

Not yet generated: ``make datasheet`` fills this part from the sign-off run.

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

Not yet generated: ``make datasheet`` fills this part from the sign-off run.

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

Not yet generated: ``make datasheet`` fills this part from the sign-off run.

.. end generated layout

.. image:: layout.png
   :alt: core layout

Open rows
---------

These rows are unmet or not yet measured. A stretch row is printed and gates nothing. Each
binding row listed here stays open, and no release is made while one does.

.. begin generated open

Not yet generated: ``make datasheet`` fills this part from the sign-off run.

.. end generated open
