Design failures
===============

Each failure met while designing is kept here with its cause and its fix.

Mirror and shifter
------------------

M1/M2 sized wide (W/L = 8) left the 12 dB gain 5 to 10 % low at the fast and cold corners, because
the drain end of M2 sat in moderate inversion. W/L was cut to 7 (3.5/0.5 um), which raised the
overdrive within the G headroom, and the VC2 taps were moved (199, 317 and 506 units) to centre each
code at the typical corner.

A photodiode current into IN during a supply ramp charged the 200 fF input past 5 V, because nothing
can sink it while VDD is below a threshold. A p+/n-well clamp diode from IN to VDD was added, which
holds IN within a diode drop of VDD.

VC1 driver
----------

The VC1 loop showed 44 degrees of margin at typical, because the OTA's load-mirror doublet near
3 MHz sat below its crossover. A 1.35 pF MIM capacitor on the shunt gate moved the crossover to
about 1.8 MHz.

OTA and conveyor
----------------

The folded-cascode sinks and PMOS loads first ran in triode, for 45 to 51 dB of gain. The fold
voltage was raised, the sinks narrowed, the cascode current lowered and the input wells tied to VDD.

The follower loop was unstable (crossover near 145 MHz on a 30 fF output, fold poles near 90 MHz).
About 0.2 pF of compensation and smaller cascodes were added.

Input devices of 400 um2 loaded X and cost about 25 degrees of follower margin. They were halved to
200 um2, trading offset.

The conveyor's mirror input node collapsed to 0.12 V because its cascode gate bias was too high. A
narrow, long PMOS diode now sets it about 0.75 V below the rail.

Power-down current was 107 to 168 nA because clamps to VDD fed the switched rail backwards. The
clamps were moved to the switched rail and the headers narrowed.

Bias generator
--------------

A single narrow square-law pair tracked beta only within 0.80 to 1.25, from the width shift of
narrow devices and channel-length modulation. The pair is now series stacks of M1-size fingers and
tracks within 0.956 to 1.032.

IB and IB4 mismatched by 0.35 % sigma with the units deep in weak inversion. The units were made
two squares long with four times the area (0.145 % sigma).

The ready detector first fired at 12 % of IB, and RDY was high during a supply ramp. It now compares
a PMOS copy with a scaled copy of the Mb stack, with a capacitor on its node and an AND with the
start-up state.

The twelve parallel IB cascodes put about 0.5 pF on G, which cut the gate-loop bandwidth and the
amplifier's -3 dB point from 46 to 16 MHz at typical. One short cascode per output replaced them
(41 MHz at typical, 15.7 MHz at slow_hot).

Ladder
------

At 6 uA with 8 pF the VC2 tap could not settle to 0.1 % within 0.6 us. The string now runs at 15 uA.

Gate current of the 31 trim switches that are on flowed into the trim taps and gave a 0.096 % ratio
error at fast_hot. The trim switches were tapered (0.2 to 0.8 um) and the gain tree narrowed.

The power-down switch at the VREF end varied from 140 to 2080 ohm over corners. It was moved to the
0.2 V node above VTAP, where it scales every tap alike.

Simulation
----------

Transients through power-down stalled for minutes, with 20 to 60 Newton iterations a time step on
nodes that float while the bias generator is off. An absolute current tolerance of 30 pA
(``abstol=3e-11``) clears it.

The operating point of the whole amplifier failed at random cases (fast_cold, or one code in a loop
sweep), and ngspice's transient fallback with its 100 ns default step failed too. The start-up
latch and the two main loops got ``.nodeset`` hints, and the fallback now starts from 1 ns steps.
