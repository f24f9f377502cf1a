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

Core layout
-----------

The first core layout failed DRC with two TopMetal1 spaces of 1.33 um (TM1.b asks 1.64 um) in the
capacitor row, because the TopMetal1 tab that takes each MIM top plate out reached towards the
next capacitor's plate. The capacitor unit was widened by 0.4 um.

When the OTA load cascodes grew to 12 um fingers, the top of their row lay 26 um from its n-well
tie, and DRC reported LU.a (P+ active in an n-well within 20 um of a tie) four times. A row whose
devices reach more than 15 um above its tie now gets a second tie above its gate tracks.

The OTA cascode row held the sink bias XNG/XNP, whose 18 um fingers sat above the row's eleven
source and drain tracks. The row's two substrate ties were 40.7 um apart, so a 0.7 um band across
the middle of those fingers lay 20.36 um from both, over the 20 um of LU.b. The kit's main deck
did not report it, because its LU.b flags only an N+ area with no part near a tie; a check of
every part (in a run outside the project) reported eight areas. XNG/XNP now have a row of their
own, whose ties leave every part of them within 20 um, and ``tools/latchup.py`` measures every
part of the drawn core's N+ active in ``make test``.

With the extracted core in the amplifier, the OTA boosters (XBA/XBB with XDA/XDB) went into a limit
cycle after the timed wake from power-down. IOUT swung between about 30 and 140 uA to the end of
the 4 us record at slow_cold and fast_cold, and settled only after 2.4 us at tt, where the
schematic settles in 0.5 to 0.8 us. Taking the 10 fF between the ga and gb spines out of the
extracted netlist cleared fast_cold. The spines of ga and gb, and of fa and fb, now keep 6 um
apart, their tracks have a free track between them, and every track is on a 0.8 um pitch. With
that layout slow_cold still oscillated. It settled in 0.77 us once the wiring capacitance of fa,
fb, ga and gb (about 68 and 27 fF a node) was halved in the extracted netlist, or with booster
capacitors of 7 by 7 um in place of 10 by 10 um, while 14 by 14 um did not help. After the later
shifter changes the timed wake of the present layout settles in 0.56 to 1.25 us at every corner
(nominal, no mismatch samples). The booster loops themselves showed 78 to 82 degrees, but their
crossover sat just above the follower's and cost the follower its design margin on the extracted
core. Booster capacitors of 6 by 6 um fixed it (see OTA cascode boosters), and the timed wake then
settled at slow_cold and fast_cold in two mismatch samples each (0.51 to 0.75 us, extracted core).

Trim testbench
--------------

The first trim bench took each sample's state from a cold operating point, and most fast-corner
samples landed on wrong DC states (30 to 440 % errors) or stopped on 'timestep too small'. Each
state now comes from a wake out of power-down in a transient and is checked before a gain counts.

Continued DC sweeps that stepped the trim code fell into gmin stepping at every trim step (4 to 13 s
each), because the tap switches leave nodes of the tap tree floating between codes, and a ramped
trim pin was worse, because the pin decoders pass through their thresholds. The wake transient now
moves the trim itself, stopping 0.3 us after each step to write its node voltages for the sweeps.

A trim step on all pins at once stopped the transient on 'timestep too small', and the node file
written after that held NaN. The bench drives its pins through 10 ns RC edges, and a NaN state or
an aborted transient fails the sample with its reason.

The power-down operating point at the start of the wake needed gmin and source stepping and then
ngspice's transient fallback at ss (12 s a sample). The wake now starts at zero volts and ramps the
supply with PD held high, which skips that operating point.

With the supply ramped from zero, some samples stopped on 'timestep too small' at the reference
pin, because VREF stood at 0.5 V while VDD was still near zero and forward-biased the ladder's
switch junctions. VREF now ramps with the supply. With a 0.5 us ramp, 2 of 20 slow_cold samples (extracted core)
still stopped on 'timestep too small' when the supply passed 0.39 V, whatever VREF did, and a
10 pF decoupling capacitor on VREF did not help. A 1 us ramp goes through them, and the wake now
uses it, but it stops slow_hot sample 5 in the same way 0.24 us into the ramp. The cause was not
found, and the sample counts as failed (listed in the open items). A looser truncation-error
tolerance in the wake (trtol 30) cut its CPU by a third but stopped fast_cold samples on 'timestep
too small' half a microsecond after the PD release, so the wake keeps the default tolerance.

Moving the trim by altering the select source at a stop point stopped the transient on 'timestep
too small' at that instant, because a stepped source leaves the solver no breakpoint. The select
source now takes a 20 ns ramp as a new PWL at each stop. A jump of five trim codes left G 3.5 mV from
its settled value 0.3 us later, so each visit now lasts 0.4 us.

The supply-ramp stops at the reference pin came back at other samples whatever VREF did (held at
zero until 0.6 us, 1 pF on the pin, a looser reltol). Below threshold every switch of the ladder
and the pin decoders is open, so their nodes float and Newton fails. The wake now runs with 1e12
ohm from every node to ground (ngspice's rshunt), which goes through tt sample 3 and ss sample 5
(both ss corners, extracted core), the samples that had stopped. The dc path runs without it.

With the trim no longer swept, the gain codes were still stepped inside the dc sweeps, and at the
slow corners each step went into gmin stepping (12 to 25 s), and at slow_cold sample 12 into
ngspice's transient fallback (150 s). Three causes were found. Two bias-detector nodes in ibias
(the hysteresis stack of the ready detector and the start-up pull-up) were held only by leakage
once the bias was ready, so the wake left them 0.1 to 0.2 V from their DC values. The switch of
each stack is now on its supply side, so the inner nodes sit on a rail. A gain pin ramped over
several dc points left the ladder's pin inverter at its trip point, where Newton fails, so the path
now moves a pin from rail to rail in one step. With both, the first point and the code steps of
the sweeps converge directly in most samples (ss, 6 samples a corner, extracted core). Where a
first point still needs gmin stepping it costs 10 to 15 s.

The rshunt wake went through the samples that had stopped, but in the 20-sample CI run the model
testbench's wake at slow_cold with the planted mirror fault stopped in its supply ramp. ngspice
names the first node of the matrix that holds NaN, and the reference pin is the first node of the
rig, so the device behind these stops is still unknown. A wake that stops is now powered up once
more with a 1.3 us ramp, as a tester would cycle the supply, and a second stop fails the sample;
the faulted model run goes through on the second ramp. Slow_cold sample 16 of the trim testbench
stops elsewhere, at 2.6 us, when the corner wake is resumed to move the trim back to nominal for
the untrimmed gain. The retry does not cover a stop after the wake, so that sample still gives no
value.

A move of the trim inside a wake that stops on 'timestep too small' (slow_cold sample 16, at
2.6 us, moving back to nominal trim for the untrimmed gain) now powers the amplifier down and wakes
it again at the new code with the next ramp, as a tester would. Hand runs of the trim bench on
that sample's CI models and netlist then gave a value (0.61 % trimmed, extracted core). A first
wake at ngspice's default reltol of 1e-3, tried to cut the wake's CPU, stopped on 'timestep too
small' at five of six samples tried (tt, the slow and the fast corners), so the wakes kept the
header's tolerance then. The trim bench's wakes now run at 1e-3 with retries at tighter
tolerances (Trim testbench CPU, below).

CPU of the dc paths. In the CI run on a399be4 the corner and untrimmed dc paths went into gmin
stepping in 160 of 186 runs, 10 to 20 s each. Two causes were found. A gain pin that falls in a dc
step (code 3 to 2, or any code back to 0) sends newton into gmin stepping, while a pin that rises,
or both together, converges in a few iterations (tt sample 3, every pair of codes tried); the four
codes are now measured on two paths that only raise pins, (0, 1, 3) and (0, 2), each a dc sweep
that starts again from the woken state. Below about -1 C the first newton iteration of any
operating point of the amplifier gives NaN in the bias block (slow_cold samples; from -10 to -2 C,
not at -1 C and above; with or without nodesets, rshunt down to 1 Mohm, other pivot tolerances or
gmin), which gmin stepping then works through in about 2,000 iterations. Warming the ibias
devices by 10 C in the same netlist cleared it, warming either half of them did not, so no one
device was found. Below 0 C each point of a dc path is now reached from the same point at 27 C
(a nested sweep of the temperature), which converged in every cold sample tried. The trim bench
then took 37 to 57 s a sample in hand runs of eight samples (tt, slow_cold, fast_cold, fast_hot),
against 54 to 96 s in the CI run, with the same gains to 0.05 %.

Merging the parallel unit devices of ibias into kit devices with m= cut the device count from 690
to 589 and the wake's time per newton iteration by about 10 %, but it drew a different mismatch
sample for every device after it in the netlist: slow_hot sample 2 moved from 2.44 to 2.55 %
trimmed error and a slow_cold dc operating point stopped. The merge was withdrawn.

Bias start-up and wake-up
-------------------------

The wake took 1.75 us at slow_hot and 1.57 us at fast_hot (wakeup bench, nominal, schematic),
against a design target of 1.5 us. IB4 was steered to VSS until a slow hold signal fell, about
1.2 us after the release at slow_hot, so G sat at VDD and IOUT near 106 uA while the conveyor was
already up, and the late arrival of IB4 pulled S and IN away for another 0.5 us. The hold was
removed. IB4 now reaches S when PDI falls and the shifter lets go of B4, and the VC1 driver slews
into it while the conveyor is still waking. The wake takes 0.51 to 1.12 us over the five corners
(wakeup bench, nominal, schematic).

During a supply ramp with 12 uA in, V(IN) reached 1.2 to 1.6 V, because the only clamp went to
VDD and M1 cannot sink the photodiode current below about 0.5 V of supply. The clamp is now a
diode-connected NMOS from IN to VSS in the shifter, and V(IN) peaks at 0.29 to 0.42 V over the five
corners (startup bench, nominal, schematic).

The IB and IB4 outputs showed only 3 to 35 Mohm at 0.7 V (ibias block bench), which held gm3 R_G
to 1234 at slow_hot (drift bench, nominal, schematic), and the two outputs differed by up to 0.8 %
at slow_cold because their drains sit 0.3 V apart. The cascode bias left the mirror units only 0.11
to 0.14 V, at the edge of saturation. A weaker PC diode (1.5/3 um) gives the units about 0.18 V,
which raises the output resistance four to six times, brings the IB to IB4 difference within
0.25 % and lifts gm3 R_G to 4105 at slow_hot (same bench). A longer output cascode was tried first
and lowered both IB and its output resistance, because the shared PC then left the units even
less.

The operating points in power-down (wakeup and supply_dip at slow_cold) and at zero supply
(startup at slow_cold) converged only through ngspice's transient fallback once the shifter's
cascode got its booster. These testbenches now start from an unpowered chip (``uic``) and ramp the
supply with PD held high.

The first phase margin read from the ibias shunt loop was 432 degrees, because the return ratio
starts at 180 degrees. With the shunt gate held, the reference core feeds S a current that rises
with S, so S is a negative resistance and the open loop has one right-half-plane pole. The closed
loop is stable with one counterclockwise turn of the Nyquist curve about -1. The loop_ibias
testbench reads the phase margin where the curve meets the unit circle, modulo a full turn, and
the gain the loop can lose before its last crossing of the negative real axis below the crossover
passes -1.

With intermediate versions of the conveyor and OTA, taken while those cells were being changed,
IOUT had not recovered 4 us after a supply dip at fast_cold, with X held near 50 mV against a VC2
of 120 mV. The cause was not isolated. With the present cells it recovers in 0.55 us, and the
supply_dip row holds the recovery at every corner.

OTA output range
----------------

At 1.08 V the OTA kept 66 dB only up to 0.725 V (slow_hot) and 0.8 V (slow_cold), while the Mx
gate reached 0.70 V and 0.78 V at 12 dB, 12 uA and tap 109, so the follower lost its gain at the top
of the window. The PMOS cascodes ran out of VDS and the narrow Mx needed a large overdrive. The
cascodes were made four times wider, Mx grew from 6 to 28 um and the VC1 shunt from 2 to 2.4 um;
both gates now keep at least 0.1 V from where the OTA output cascodes leave saturation. Making the
PMOS loads shorter and wider instead cost 4 degrees of follower margin and was dropped.

The fold nodes follow the NMOS threshold through their boosters, so the 66 dB range moves with
the corner. It starts at 0.325 V at tt and 0.375 V at slow_cold and ends at 0.775 V at slow_hot,
so the fixed 0.3 to 0.8 V range of the plan is met only at the fast corners.

The wider Mx moves its gate down at every code. At 0 dB, 8 uA, tap 140 and fast_hot it now sits at
0.248 V, 66 mV below where the follower output cascode leaves saturation (the 6 um device gave
0.328 V, about 14 mV above it), and the follower keeps 66.0 dB in place. The Mx gate spans 0.2 V
over codes and input at one corner, so no single width gives 0.1 V at both ends; the OTA output
range at fast_hot would have to reach lower. The window testbench now also takes this 0 dB point,
and the project row window_follower_gain_0db holds the follower's gain in place there to the
66 dB of the 12 dB row at every corner. Without mismatch it gives 66.04 dB at fast_hot and 75.4 to
85.1 dB at the other corners (signoff sim window, extracted core), so fast_hot keeps no margin.

VC1 shift over temperature
--------------------------

VGS4 - VGS3 moved from 29 uV at tt to 312 uV at slow_hot and 545 uV at fast_hot (-1.0 and -1.5 %
of gain), because the M3 and M4 drains differed by up to 9.6 mV. M3C ran at 0.43 V of VDS while
the diode-connected M4C ran at its VGS of 0.30 V, and with gm3/gds3 near 30 each mV between the
drains moves VC1 by about 30 uV. Longer cascodes alone left 5.8 mV. A booster now holds the M3
drain at the M4 drain, within 1 mV at every corner.

The first booster, a PMOS pair on a plain NMOS mirror, left 8 to 30 mV between the drains,
because its two input devices ran at very different VDS. Its load is now a cascoded mirror of
scaled copies of M3C and M4, so both sides of the pair sit at about the same drain voltage.

Gate-loop gain
--------------

With a plain M3C of 0.5 um, gm3 R_G was 600 at tt and 430 at slow_hot, so IN moved 20 to 44 ohm
times the input current and the gain fell 1.4 to 2.5 %, most of it hot. The booster raises the
shifter side of R_G to about 250 Mohm, and the IB output of ibias then set R_G (3 to 13 Mohm at
first). With the ibias of that time, gm3 R_G was 4100 at slow_hot and 6700 at slow_cold against 1e4
(the regulated IB output below lifted it).

IB output resistance
--------------------

The IB output gave G only 35 Mohm at slow_hot (ibias block bench, 0.7 V), which held gm3 R_G to
4107 there (drift bench, nominal, schematic). G leaves 0.36 V below VDD at slow_hot, and the shared
PC gave the output cascode 0.125 V of VDS against a VDSAT of 0.15 V, so no split of that headroom
lets a plain cascode reach the 100 Mohm the row needs. The gate of each output cascode (IB and IB4)
is now driven by a folded NMOS pair that holds the unit drains at a replica level XR, about 0.18 V
below VDD at the slow corners. The IB output rises to about 480 Mohm at slow_hot, gm3 R_G to 18600
(fast_hot) to 81400 (tt) over the corners, and IB and IB4 see the same unit drain voltage whatever
their loads. The pair gains only 24 to 29 dB, because the 2 um NMOS mirror has a gds near 0.3 uS,
which is enough here.

With the booster on the cascode gate, the gate-loop margin fell from 58.6 to 54.5 degrees at
fast_cold (loop_gate bench, nominal, schematic), because the XPIBC0 gate-drain charge moved the now
soft gate node near the gate-loop crossover. A 0.2 pF MIM capacitor from each cascode gate to VDD
brings it back to 58.8 degrees and lengthens the timed wake at slow_hot from 1.20 to 1.24 us.

The first booster margin, taken from the impedance matrix at the cascode gate and the unit drain,
read 40 degrees at slow_hot, because the cascode gate-source capacitance couples those two nodes
both ways. A Tian probe in a copy of the netlist gave 66 degrees and a small step gave 6 % overshoot.
The ibias_booster testbench now drives XR, which the pair compares against the unit drain, so a
swing on XR acts as a series source at the booster input (61 degrees without the capacitor).

With the boosters in place, the gate-loop testbench at tt lost its operating point at 12 dB: gmin
stepping failed, the transient fallback saved one code and stopped on the next (loop_gate,
schematic). The two boosted cascode gates are high-impedance nodes that had no DC hint. A nodeset
of 0.5 V on both gates in ibias lets every code converge without the fallback.

Loop testbenches
----------------

The follower loop bench lost its operating point at fast_cold after a size change (gmin and
source stepping and the transient fallback all failed on floating nodes of the tap tree), because
each code was set by ``alterparam`` and ``reset``, which solves every point from scratch. The loop
benches now step the code and the input through the pin sources with ``alter``, so each point
starts from the last one, and none needs the fallback.

The first in-place OTA gain of the window bench, taken from a small step of VREF, read 57 dB at
fast_hot. VREF also moves the ladder tap that sets every bias, so the bias shift showed up as
input error. An input-current step moves no bias and reads 75 dB.

Gain over the input range and between samples
---------------------------------------------

The first wake-based trim runs showed the 12 dB gain rising by about 2 % between 8 and 12 uA at
every corner, so the trimmed error missed 2.5 % at 12 uA (fast_hot, 4.9 %) or at 8 uA (slow_cold,
3.5 %). Half of the slope came from the IOUT mirror: at fast_hot and 70 uA its units ran in triode
(VDS 0.18 V against a VDSAT of 0.24 V), so the 6 mV between the two cascode sources set the ratio.
The units are now twice as wide and the cascode bias 0.05 V lower. The other half came from M2 near
moderate inversion, and M1/M2 went from W/L 7 to 5.8 (L 0.6 um). W/L 5 left no G headroom at
slow_hot.

The trimmed gain of all four codes then moved by +1.7 % in one fast_hot sample and -1.4 % in
another. The offset of the shifter's booster pair held the M3 and M4 drains 10 to 12 mV apart,
and the VGS3 - VGS4 error that this leaves moved by 0.3 to 0.5 mV between tt and fast_hot. The pair
and its loads got four to six times the area, which halves the drain mismatch.

When the sink bias got a row of its own (core layout, above), the extraction listed the core's
devices in another order, so each fixed seed gave each device another mismatch draw. The 20 seeds,
which had met 2.5 % at 8 and 10 uA, then missed at both: 2.66 % at 10 uA (fast_hot sample 4) and
2.84 % at 8 uA (slow_cold sample 17), each by its 12 dB code, the spread between samples of the
12 uA row. Sixty seeds at tt give the same spread in both orders (worst trimmed error at 10 uA
2.28 % with the former order, 1.41 % with the new). The fix is described in The 12 dB code
between samples, below.

OTA cascode boosters
--------------------

The boosters of the OTA cascodes (XBA/XBB with XDA/XDB) had no testbench, and the 12 dB gain
margin written beside XDA had never been measured. The ota_booster testbench now takes the return
ratio of XBA and XBB on the schematic OTA with the extracted core's wiring loads on fa, fb, ga, gb
and da. With 10 by 10 um capacitors each booster kept 78 to 82 degrees and its phase never reached
-180 degrees below 20 GHz (runs otab b2, schematic), so the local loops were sound. Their crossover
(16 to 31 MHz), however, lay just above the follower's (20 MHz at slow_cold, 24 MHz at fast_cold),
and on the extracted core the follower loop kept only 52.9 degrees at fast_hot and 54.0 degrees at
fast_cold, short of pm_follower_design (runs otab lf). The booster capacitors are now 6 by 6 um,
which moves the booster crossover to 27 to 53 MHz with 67 degrees or more, and the extracted
follower loop to 55.2 degrees at fast_hot and 56.0 degrees at fast_cold (runs otab lf6). With
7 by 7 um fast_hot stayed at 54.7 degrees, and 5 by 5 um added only 0.4 degree there while the
booster margin fell to 64 degrees. The timed wake of the extracted core settles in 0.75 us at
slow_cold and 0.52 us at fast_cold, nominal and two mismatch samples alike (runs otab wake6).

An rppd drawn as ten bars in series extracts about 2 % above one resistor of the same total length,
because each bar adds its ends. In the OTA, XRP (54 kohm) sets the PMOS cascode bias, and the extra
2 % took 4 mV off the follower's top margin at slow_cold, 99.6 mV against the window row's 100 mV
on the extracted core. XRP is now 102 um long, which the layout draws as ten bars of 10.2 um.

Model testbench
---------------

The first M1/M2 deck of the model testbench held the core powered down so that IN and X carried the
M1 and M2 currents alone. At slow_cold every point of its dc sweep failed gmin and source stepping
and fell back to a transient operating point, because the powered-down OTA and booster nodes are
held only by leakage at -10 C. The deck now keeps the core powered with its biases from sources,
takes the M3 current from GC off the IN current and holds Y at VSS so that Mx is off.

Offset testbench
----------------

The offset bench took its four codes from a DC sweep whose first operating point converged, in one
20-sample run on the extracted core, only through ngspice's transient fallback, and the sweep cost
11 to 17 s of CPU a run. The bench now reads X - VC2 at the end of each code in one transient that
starts from zero volts without an operating point, wakes the amplifier out of power-down and steps
the gain code from 0 to 3. At tt without mismatch the reads agree with the old sweep within 0.01 uV
at every code (signoff sim, extracted core).

A gain-code step pulls IB up to 1 uA off, and X - VC2 follows IB back with a time constant of about
0.2 us at slow_hot and fast_hot. With 1.3 us a code and a 1.5 us wake, the hot reads still moved by
up to 19 uV (90 uV after the wake) over their last 0.2 us. The wake now lasts 2.5 us and each code
2 us, and a read that still moves by more than 3 uV over its last 0.2 us fails the run.

X moves within a nanosecond of a gain-pin edge, through the gate capacitance of the ladder
switches, so a read that ended when a pin left 5 % of its rail took in 30 uV of the next edge.
Each read now ends at the last sample with both pins within a thousandth of the supply.

With reltol 1e-3 and time steps up to 50 or 100 ns, runs stopped on 'timestep too small' in the
supply ramp (0.26 us at tt, 0.45 to 0.56 us in slow_cold samples) and after the PD release (1.6 to
1.75 us at tt and fast_cold). Every stop named the reference pin node, whose voltage moved by
microvolts. The 1 pF on VREF in the board file did not change the stop at tt, and supply corners
every 50 ns did not help. A capacitance of 1 fF on every node (ngspice's cshunt) cleared the ramp
stops, and a 20 ns step limit cleared those after the release. The cause was not found.

In the 20-sample CI run this transient version still stopped on 'timestep too small' at two
slow_cold samples (sample 5 at 1.17 us, extracted core), so the row had no value there. The offset
testbench is back to its dc sweep from nodesets, which met the row at every sample and whose one
transient-fallback operating point stays an open item.

The dc sweep itself cost 15 to 30 s a run (1,816 s of CPU for 105 runs in the CI run on a399be4):
its cold operating point gives NaN at the first newton iteration at every corner and goes through
gmin stepping, and the code step from 1 to 2 lowers a gain pin, which does it again. The plain
decks now include nodesets written by tools/nodesets.py from a wake out of power-down of the
nominal amplifier, chosen by the deck's supply, and the offset bench sweeps codes 0 and 1, then 2
and 3. Newton failed at fast_cold from nodesets woken at fast_hot, while those woken at fast_cold
served both fast corners (loop_gate, loop_follower, loop_vc1, ac, offset), so the fast set is
fast_cold's; the slow set is slow_hot's and tt takes its own. At slow_cold the first iteration
still gives NaN, so there each point of the offset sweep is reached through a dc sweep of the
temperature from 100 C in two steps. The bench then took 3 to 5 s a run at all five corners (3
runs a corner, extracted core) with the same offsets to 1 uV. The AC benches (loops, ac, window)
still go through gmin stepping at slow_cold, whose AC analysis recomputes its own operating point,
and window and one loop_gate case still do at the fast corners.

Input noise
-----------

The input noise at 1 MHz and 12 dB is 21.8 pA/rtHz at tt (noise testbench and model testbench,
extracted core), against the 5 pA/rtHz stretch row. The per-device contributions of .noise show
why: the voltage noise at IN (29 nV/rtHz) reaches the input through the M1 drain conductance of
about I1/V(IN) = 0.74 mS. The VC1 driver gives 14.3 pA/rtHz of it, the bias generator 10.3, the
VC1 tap of the ladder 9.8 and M3/M4 6.6. Meeting the row would need IN about four times quieter
at the same VC1, or a higher VC1, so nothing was changed for this stretch row.

A second .noise with per-device contributions in the same ngspice run stopped on 'incomplete
CKTunsetup' or a segmentation fault, with or without a reset between the analyses. The model
testbench now runs each noise output in its own deck, seeded with the woken state.

Yield after trim
----------------

The yield record of the model (``make yield``, 1,000 draws a corner with sigmas from 8 kit
samples) puts 7.9 % of parts at slow_hot and 5.7 % at fast_hot outside the 2.5 % gain error after
trim, worst 3.70 % and 3.41 %. The errors that the trim cannot take out are the follower offset,
which moves the 0 dB gain by 3.3 % a millivolt at VC2 = 30 mV (1.4 % for one sigma), and the M1/M2
beta mismatch. At the hot corners the median error is also higher, because the gains move away
from their values at the trim temperature. No fix has been made yet. The 12 uA trim row of the
20-sample transistor runs misses at the same two corners.

Layout build
------------

In the CI run on a928043 the planted fault halved_m2 gave no catch: its layout build stopped with
FileNotFoundError on /tmp/bondpad_code_pre.py. The kit's cell library writes a preprocessed module
into the temporary folder at import and deletes it, and signoff builds the two faults' layouts at
once, so one build deleted the other's file. layout/core.py now gives the library a temporary
folder of its own (58b841a).

Stale VC2 taps
--------------

The VC2 taps 199, 317 and 506 were set for the W/L 7 mirror. With the W/L 5.8 mirror they sat
+0.45, +0.96 and +1.68 % above the ideal ratios, so at tt the 12 dB code read 1.56 % above the
0 dB code after trim and no trim code could centre both. tools/center_taps.py now chooses the taps
from trim testbench runs without mismatch at the five corners and at the trim point of each
process, minimising the worst trimmed error over codes and 8, 10 and 12 uA. It chose 198, 314 and
500. Runs of the trim testbench with the new taps (extracted core, nominal devices, build/taps,
one run a corner) give a worst trimmed error of 1.89 % (12 dB, 12 uA, slow_hot) and 1.84 % (12 dB,
8 uA, slow_cold), against 2.26 % and 1.60 % with the old taps, and at most 1.06 % at 10 uA. The
chosen trim code is 16 at tt and ss, 17 at ff.

Power-down current
------------------

The power-down current at fast_hot had grown from 0.42 to 0.74 uA (powerdown testbench, CI run on
aaa7d55). With a zero-volt source in the supply of each block (a copy of the powerdown deck at
fast_hot, nominal, extracted core) the core drew 397 nA, ibias 205 nA, the VC1 driver 95 nA and the
ladder and pdctl 34 nA. Two leaks dominated. The power-down headers of the OTAs and of the
conveyor mirrors were 16 um PMOS of minimum length, each leaking about 90 nA with the full supply
across it, and in ibias the six long NMOS sinks of the level detectors and of the start-up had
their gates tied to VDD, so each of their 3 um2 gates passed about 26 nA of tunnelling current in
power-down too. The headers are now 0.3 um long and twice as wide (the same drop, an eighth of the
leakage a micron), the ibias headers 0.3 um long at their widths, and the six sinks take their
gates from PDB, with RQ and Q clamped low while PD is high. The current at fast_hot is 0.416 uA
(signoff sim powerdown, extracted core, nominal). The wakeup, supply_dip, startup and loop_ibias
testbenches still meet their rows at the five corners (nominal), and the redrawn core passes DRC
and LVS.

Trim bench state check
----------------------

The trim bench counted a gain only if the operating point seeded from the woken state held G
within 2 mV of its woken value. At slow_hot G sits near its ceiling and is still moving at the end
of a wake, and a healthy sample outside the 20 that CI draws gave no value with G 2.0 mV off. The
bench now records G's waveform at each stop and allows G to differ by 2 mV plus its peak-to-peak
travel over the wake's last 0.2 us. A first 40-sample run at slow_hot with that rule alone
(build/trim40_slow_hot_first) refused sample 19, whose step from trim 29 back to 16 left G
travelling 13.4 mV over the last 0.2 us of the visit while its operating point sat 1.5 mV away.
A wake that travels more than 10 mV now carries on for up to three more stops of 0.4 us before
its state counts. IN, X and IOUT keep the 2 mV agreement, and RDY, PDI, IN against VC1 and G's
range are still checked at every chord.

12 dB gain rising with input
----------------------------

With the re-centred taps the 12 dB code still rises 1.75 to 1.92 % from 8 to 12 uA at every
corner in the trim bench without mismatch, and at fast_hot one of 20 mismatch samples misses the
12 uA row (2.62 %, sample 2, build/trim_samples/fast_hot). The mirror_gm testbench found the cause
in M2 itself: at 120 mV of drain M2's saturation voltage is only 6.6 to 8.8 UT above its drain,
so its gm falls short of beta VD by 2.6 to 7.2 % (the charge-sheet share, largest cold), and that
shortfall shrinks as the input raises the overdrive. Mobility reduction and series resistance
offset it at 10 uA but do not follow the input. The same share gives 1.7 % of the 12 dB code's 2.0 %
move between slow_cold and slow_hot. No tap removes either, so the fix is in the design: more M2
overdrive cold, or lower drain levels for the same ratios (the drift document, Budget after
trim).

The 12 dB code at 8 and 12 uA
-----------------------------

With the re-centred taps, 20-sample trim runs on the extracted core (signoff sim trim, runs
build/t20_slow_hot, build/t20_slow_cold and build/t20_fast_hot on a6943e9) give a worst trimmed
error at 8, 10 and 12 uA of 1.69, 1.74 and 2.40 % at slow_hot, 2.84, 1.73 and 1.54 % at slow_cold
(three samples over 2.5 % at 8 uA) and 2.27, 2.16 and 2.62 % at fast_hot (one sample over at
12 uA). Every miss is the 12 dB code, low at slow_cold and 8 uA and high at the hot corners and
12 uA, with the sample's follower offset on top. The budget after trim in the drift document
puts the 12 dB code's slope and its move between slow_cold and slow_hot in M2's drain-end
inversion, which only more M2 overdrive or a smaller drain step removes. Two ways to more
overdrive were tried on nominal devices.

A 40 mV higher VTAP (every bias of ibias about 40 % higher) moved the 12 dB code at slow_cold by
+2.2 % against the 0 dB code and cut its rise from 8 to 12 uA from 1.76 to 1.02 %, but left G
30 mV above its headroom limit at slow_hot and the follower's Mx gate 60 mV beyond the OTA's output
range at slow_cold (window testbench, build/win_b in the trial worktree). Two more mirror units
in each of the IB and IB4 outputs (IB and IB4 about 17 % higher, the OTA biases unchanged) moved
the 12 dB code at slow_cold by +1.1 % against the 0 dB code and cut its rise to 1.44 %, but
the window testbench gave 10 mV of G headroom at slow_hot and 76 mV of OTA output margin at
slow_cold, against the rows' 0 and 100 mV. A raise at the cold corners alone, through an IB that
falls faster with temperature than beta, meets the same OTA output range at slow_cold, where the
12 dB, 12 uA, tap 109 point leaves the follower 105 mV of its 100 mV margin. Neither change was
kept. More overdrive needs a wider output range of the follower OTA at 1.08 V first.

IOUT mirror at low current
--------------------------

The budget after trim puts +0.75 % on the 0 dB code at fast_hot from the IOUT mirror, against
-0.11 % at 12 dB. A deck of the mirror alone (its units, cascodes and the XB4 bias diode from
ideal sources) shows why. At fast_hot and 20 uA the units run in weak inversion with 0.31 V of
VSG, and the cascode bias from the narrow XB4 diode leaves the input cascode XCI 15 mV of VDS, so
the input unit sees a different VDS from the output unit. A wider XB4 (0.7 um) brought the
mirror alone within 0.5 % over 20 to 100 uA at every corner, but in the amplifier the nominal trim
runs at the five corners and trim points got worse (worst 0.94 of the target after re-centring the
taps, against 0.76), and a bias that tracks the mirror current pushed the units into triode at
100 uA. Neither was kept.

Follower offset
---------------

The follower offset was split by device pair (Follower offset, section Split by device pair).
With the original sizes the input pair gave 0.29 mV sigma, the sinks 0.20 to 0.24 mV, the loads
0.14 mV and the boosters 0.06 to 0.11 mV, 0.39 to 0.42 mV in all. Each attempt below was checked
with loop_follower at fast_hot and fast_cold on the extracted core, and the kept ones with the
wider set listed in that document.

* Sinks at 127/6.2 um (twice the area at the same W/L): sink share 0.24 to 0.19 mV at fast_hot,
  but the fold node capacitance took the follower from 55.28 to 54.17 degrees at fast_hot. Kept
  only with the compensation below, and later widened.
* XRZ from 4 to 5, 6, 8 and 10 kohm: the margin rose by up to 7 degrees, but the loop gain above
  the crossover flattened (within 1.4 dB of unity at fast_cold, 12 dB) and the gain margin fell
  from 12.2 to 9.0 dB. Dropped; XRZ stays at 4 kohm.
* Loads at 68/4.25 um (twice the area at the same W/L): load share 0.14 to 0.10 mV, and the lower
  mirror pole gave margin instead of costing it (62.2 and 65.7 degrees at fast_hot and fast_cold),
  while the bandwidth at slow_hot fell from 12.18 to 11.34 MHz. Kept.
* Input pair at 200/1 um: with XRZ at 10 kohm the loop gain of code 3 at fast_cold crossed unity a
  second time near 66 MHz; at 4 kohm the gain margin was 7.7 dB. A 0.39 pF XCC brought it to
  9.1 to 9.4 dB, with 11.13 MHz at slow_hot. Dropped for 150/1 um with a 0.34 pF XCC (gain
  margin 11.0 dB, 11.32 MHz).
* Boosters at 8/4 um (four times the area): pm_ota_booster 44.8 degrees at fast_hot and the
  follower 48.3 degrees at fast_cold. Dropped; the booster share stays at 0.05 to 0.10 mV.
* Sinks at 180/6.2 um (W/L 29): sink share 0.19 to 0.13 mV at fast_hot for about one degree of
  margin. Kept, but the 2.8 times larger sink gates slowed the wake at slow_hot from 1.12 to
  1.52 us and the supply-dip recovery from 1.16 to 1.69 us, because the sink bias node recharges
  from 2.8 uA. The sink bias branch now carries 5.6 uA (XNG two fifths of a sink), which gives
  1.07 and 1.38 us, for 3 uA more supply current per OTA.

The redrawn core then failed DRC (M1.a and M1.b at the left end of the row of the OTA cascodes):
the wider row made the ptap1 PCell centre its contacts further in, so its Metal1 began 5 nm
right of the first dummy's source strip. layout/core.py now draws Metal1 over the whole length
of every tie bar, and DRC and LVS pass.

Follower output range after the resize
--------------------------------------

With the resized follower OTA and the 0.3 um power-down header together, the follower's top
margin at slow_cold, 12 dB, 12 uA and tap 109 fell to 99.96 mV against the window row's 100 mV
(window testbench, extracted core, nominal). The load cascode bias resistor XRP is now 50 instead
of 54 kohm, which puts the load drains 0.14 V below the rail and gives 114.7 mV there; the least
margin of the window row is then 101.9 mV (fast_hot, the output cascode at the bottom), ota_gain
stays at 75.7 dB or more, pm_follower_design at 61.2 degrees or more at the fast corners and the
bandwidth at 11.2 MHz at slow_hot. With the new OTA the trim runs without mismatch move the
12 dB tap by one unit, to 499 (tools/center_taps.py, runs of the trim testbench at the five
corners and trim points).

Trim testbench CPU
------------------

The trim testbench took 29 to 57 s of CPU a sample (build/trimold_*, 3 samples at each of the five
corners, extracted core), against the budget of 30 s. A hand run of fast_cold sample 2 with each
ngspice process timed gave 63 s in eight processes. The two wake processes took 25.5 and 16.6 s
with their trim moves, most of it in the 0.5 us after the PD release (about 2,850 Newton
iterations at the header's reltol of 1e-4, 86 % of the time in the device load). Each of the six
dc sessions spent about 2 s loading the netlist (subcircuit and parameter expansion of 77,544
lines, then parsing) and 0.3 s on its sweeps at 27 C, and the corner and untrimmed sessions 5 s
more on the nested temperature sweep at -10 C.

The bench now runs two ngspice processes a sample. The dc deck is loaded once, and each path
starts with a point that holds every node of the amplifier at its woken voltage through a closed
switch, much as a nodeset does, and lets go at the next point. The woken voltages are sources, so
alter moves them, with the supply, the trim pins and the temperature, to each new state. A
behavioural source in place of the switch sent the first point into gmin stepping and then into
ngspice's transient fallback. The corner's wake runs in the process of the trim wake, as a new
transient from zero volts, and the bench's wakes run at reltol 1e-3 with steps of at most 10 ns.
Their states only seed the dc sweeps, which keep the header's tolerance. Wakes at reltol 1e-3
stopped on 'timestep too small' in 10 of 27 hand runs with steps up to 100 ns (in the supply ramp
at 0.2 to 0.4 us, or just after the PD release at the cold corners) and in 3 of 27 with steps up
to 10 ns (just after the PD release). A wake that stops is powered up again in a fresh process at
reltol 5e-4, then at the header's tolerance, then with the slower ramp. At 5e-4 with steps up to
100 ns, 6 of the 27 wakes stopped in the ramp, but not the three that stop at 1e-3 with 10 ns
steps. Switching the tolerance inside a run (a deck's own .tran, the header's tolerance until
1.2 us) took more iterations and still stopped 2 of 6 wakes. The model testbench and the tools
that wake the amplifier keep the header's tolerance and open a dc session of their own for each
state.

In the new dc path the first chord after a pin step at fast_hot read up to 0.06 % away from the
old bench (error_code1_12ua_pct, samples 2 and 3), because Newton stops within the header's
tolerance after a jump and the two paths reach that point from slightly different solutions. A
point reached by a pin step or by a move of more than a chord is now solved twice, and the chord
takes the second solve. At fast_hot sample 2 the corner's gains still moved by up to 0.05 % when
the dc session ran at reltol 1e-6 (code 3 at 8 uA, same woken state), an error that the old and
the new bench share.

The table compares the two benches on the same samples, run at the same time on the shared
machine, one process each (build/trimold2_CORNER from a copy of 4091445, build/trimnew4_CORNER,
3 samples a corner, extracted core). cpu_s is given for samples 1 to 3, and each error column
gives the worst of the three samples, old / new. The CPU time of one sample moved by up to 30 %
between runs as the load of the machine changed.

+-----------+----------------+----------------+---------------+---------------+----------------+
| corner    | cpu_s old      | cpu_s new      | error_pct     | error_8ua_pct | error_12ua_pct |
+===========+================+================+===============+===============+================+
| tt        | 23.5 38.9 27.6 | 17.3 22.2 15.8 | 1.059 / 1.059 | 1.971 / 1.970 | 1.323 / 1.323  |
+-----------+----------------+----------------+---------------+---------------+----------------+
| slow_cold | 43.3 56.8 42.1 | 26.2 35.0 30.6 | 1.389 / 1.389 | 2.250 / 2.250 | 1.284 / 1.284  |
+-----------+----------------+----------------+---------------+---------------+----------------+
| slow_hot  | 36.3 55.5 40.1 | 20.0 26.2 25.0 | 1.427 / 1.430 | 1.476 / 1.480 | 2.092 / 2.092  |
+-----------+----------------+----------------+---------------+---------------+----------------+
| fast_hot  | 32.4 46.3 40.0 | 21.8 23.6 19.4 | 1.620 / 1.627 | 1.783 / 1.785 | 2.526 / 2.530  |
+-----------+----------------+----------------+---------------+---------------+----------------+
| fast_cold | 48.4 62.7 45.2 | 21.9 28.9 32.0 | 1.101 / 1.101 | 1.938 / 1.938 | 1.395 / 1.395  |
+-----------+----------------+----------------+---------------+---------------+----------------+

Every sample chose the same trim code, and every printed figure of the 15 samples agrees within
0.007 % (error_code3_pct, fast_hot). Three wakes stopped and woke again at 5e-4 (the corner wake
of slow_cold sample 2 and the trim wake of slow_cold and slow_hot sample 3). The stopped wake and
its second try added about 8 s to slow_cold sample 2 in a hand run, and slow_cold samples 2 and 3
exceed 30 s in the table. A run of the same code one corner after another, two samples at once
(build/trimnew3_CORNER), took 12 to 24 s a sample without a stopped wake, and a hand run of
fast_cold sample 3 took 23.9 s, 17.1 s in the transient process (with its loading) and 6.6 s in
the dc session. The model testbench at tt
(no mismatch) gave the same figures with the old and the new dc session (build/model_old,
build/model_new).

The 12 dB code between samples
------------------------------

The misses of the 8 and 10 uA rows after the layout change for LU.b came from the budget of the
12 dB code, not from the new draws alone. Without mismatch its trimmed error spanned -1.66 %
(slow_cold, 8 uA) to +1.84 % (slow_hot, 12 uA), which left under 0.7 % for the spread between
samples. In fast_hot sample 4 (mirror_gm bench at 1.2 V and 27 C at its trim code 18) the follower
term alone moved e(12 dB) - e(0 dB) by 1.4 % (-1.85 % at 0 dB, -0.47 % at 12 dB), so trim left
-0.84 and +1.43 %, and from 27 to 100 C both codes rose by another 1.2 to 1.6 %. The cure is more
M2 overdrive in the cold, where the charge-sheet shortfall is largest, without more G at slow_hot.

Each attempt was run without mismatch at the five corners and the ss and ff trim points, the VC2
taps re-centred by tools/center_taps.py, then with 20 fixed-seed samples at each corner (trim
testbench, extracted core, in a trial worktree of 9d98d38). Figures are the worst nominal error as
a share of the targets of tools/center_taps.py (0.737 before), and the worst of the 100 samples at
10, 8 and 12 uA (2.66, 2.84 and 3.55 % before).

* VTAP with a slope of -1.2e-3 per kelvin, an ideal source that left 100 C alone, so every ibias
  output was 31 % higher at -10 C: 0.467, taps 198, 313 and 495, samples 2.26, 2.48 and 2.35 %.
  The window testbench at slow_cold then gave the follower OTA 49 mV and the VC1 driver -2 mV of
  output margin against 100 mV, because the OTA biases rose with IB and IB4 raised the shunt gate.
  A wider Mx and Msh and a smaller XRP moved the miss to the bottom of the range at fast_hot
  (28 mV) and cost 6 dB of follower gain at 0 dB. Not kept.
* The extra current into IN instead, an ideal source of 4.5 uA (100 - T)/110 C: only M1 needs the
  overdrive, while IB also sets M3, IB4 and the gate loop. 0.535, samples 2.26, 2.49 and 2.32 %,
  but 390.7 uA of supply current at tt. Zero above 60 C with 3 uA at -10 C gave 0.468, zero above
  27 C with 4.5 uA at -10 C gave 0.688.
* Five mirror units of PB into IN less an 8 kohm rppd from IN to VSS, which draws VC1/R: 0.48,
  supply 380.7 uA. Slow_cold sample 1 read -6.8 % at 12 dB and 12 uA, where V(IN) moved 82 ohm
  times the input step (0.5 ohm in the other samples) with the IB cascode XPIBC0 12 mV over VDSAT;
  a 48 um cascode brought it to -0.6 %. Fast_hot sample 17 read 2.51 % at 0 dB and 8 uA. With
  the 48 um cascode the samples gave 2.27, 2.51 and 2.45 % (fast_hot sample 17 again). The
  resistor adds to gds1 in the gate loop: the bandwidth at slow_hot fell from 11.28 to 10.09 MHz,
  and to 9.33 MHz with the 48 um cascode (10.82 MHz with a 36 um one alone). Not kept.

Kept: the overdrive source of ibias. Two NB sink units draw from a PMOS diode that has a 210 kohm
rppd across it, and four copies of the diode feed IN, so no resistor loads IN. The diode carries
the sink current less VSG/R, which falls with temperature faster than beta, and at ss the higher
VSG takes more of it away where G is nearest its headroom. ibias alone, woken, gives 2.12 uA at tt,
3.18 at slow_cold, 0.54 at slow_hot, 1.13 at fast_hot and 3.89 at fast_cold. Nominal 0.486 with
taps 198, 313 and 495; samples (the same in the CI run on 9c6ce47) 1.97 % at 10 uA (fast_hot sample
4), 2.38 % at 8 uA (slow_cold sample 12) and 2.78 % at 12 uA (fast_hot sample 4, 3 of 100 over).
The other rows at the five corners: bandwidth 10.90 MHz at slow_hot (11.28), supply current 384.8
uA at tt (362.4), G headroom 29.3 mV at slow_hot (44.0), input noise 24.6 pA/rtHz at tt (21.9),
because gds1 = I1/V(IN) turns the same noise voltage at IN into more current. The highest G at
slow_cold over the 20 samples is 0.782 V, and V(IN) moves at most 0.5 ohm times the input on the 12
dB, 12 uA chord there. The 12 uA row stays open with its best figure: its misses are the 12 dB code
at fast_hot and 12 uA, where the rise from 8 to 12 uA is M2's own and more overdrive at 100 C has
no G headroom at slow_hot.

