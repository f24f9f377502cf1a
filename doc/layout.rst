Core layout
===========

The core (resistive mirror, level shifter and current conveyor with its OTA) is one drawn cell,
``core``. It is written by ``layout/core.py``, a KLayout Python script that places the PDK's
PCells (library SG13_dev) one at a time and draws every wire itself. The script reads the
schematic files of the core, flattens them, and stops if a device or port is left undrawn, so the
layout follows the schematic's sizes. ``make layout`` writes ``build/gds/core.gds``.

.. image:: layout.png
   :alt: core layout, seventeen rows of devices joined by vertical Metal3 spines

The picture is drawn from ``build/gds/core.gds`` by ``klayout -b -r layout/picture.py``.

Floorplan
---------

The cell is 87.4 um wide and 416.8 um tall (36,438 um2 as LVS reports it in ``core.area_um2``, CI
run on 16ecdb4).
Devices are placed in seventeen rows, numbered from the bottom.

.. list-table::
   :header-rows: 1
   :widths: 6 10 24 60

   * - Row
     - Devices
     - Bulk
     - Contents
   * - 1
     - PMOS
     - VDD
     - G pull-up XMPG, shifter booster switch XBS, tail XBT and input pair XBA/XBB
   * - 2
     - NMOS
     - VSS
     - shifter booster loads XBNA/XBNB and XBLA/XBLB, shifter power-down pull-downs
   * - 3
     - NMOS, MIM
     - VSS
     - M3C/M4C, booster output capacitor XCBO
   * - 4
     - NMOS
     - VSS
     - M1/M2 with their dummies, M3/M4, IN clamp
   * - 5
     - NMOS
     - VSS
     - Mx, conveyor footer and cascode bias XB2/XB3
   * - 6
     - PMOS
     - conveyor switched rail
     - output mirror XMI/XMO, IMON quarter XMM, cascode bias XB1/XB4, clamp XPU
   * - 7
     - PMOS
     - conveyor switched rail
     - mirror cascodes XCI/XCO and XCM
   * - 8
     - PMOS
     - OTA switched rail
     - OTA reference diode, tail, load cascodes XKA/XKB
   * - 9
     - PMOS
     - OTA switched rail
     - OTA loads XLA/XLB, cascode bias XKP, sink bias source XQG, booster sources XPA/XPB
   * - 10, 11
     - PMOS
     - VDD
     - OTA input pair XIA/XIB, conveyor and OTA power-down headers
   * - 12
     - NMOS
     - VSS
     - OTA cascodes XCA/XCB and their boosters XBA/XBB, OTA footer and output pull-down
   * - 13
     - NMOS
     - VSS
     - sink bias XNG/XNP
   * - 14, 15
     - NMOS
     - VSS
     - OTA degenerated sinks XNA/XNB
   * - 16
     - rppd
     - VSS
     - degeneration XRA/XRB, sink bias resistors XRG/XRS, cascode bias XRP, zero resistor XRZ
   * - 17
     - MIM
     - VSS
     - compensation capacitor XCC and the booster capacitors XDA/XDB

The OTA's input pair, cascodes and sinks sit in adjacent rows, so the fold nodes stay short.
Every row has a substrate or n-well tie (ptap1 or ntap1) along its lower edge, over the whole row
length, on the row's bulk net. A row whose devices reach more than 15 um above that tie gets a
second tie above its gate tracks. The latch-up rules (LU.a, LU.b) ask every part of an active area
to lie within 20 um of a tie, and in a row with two ties that holds only while the ties are at
most 40 um apart. The sink bias XNG/XNP (18 um fingers) therefore has a row of its own: beside the
OTA cascodes, under that row's eleven source and drain tracks, the middle of its fingers would be
20.36 um from both ties. In the present layout every part of the N+ active outside the n-wells
is within 14.11 um of a substrate tie (``make latchup``, CI run on 16ecdb4).

Source, drain and resistor terminals drop to Metal2 tracks below the devices, and gates rise to
Metal2 tracks above them. Tracks are placed on a 0.8 um pitch, wider than the rules need, because
the tracks of the interleaved devices run in parallel over the whole row. A net that spans several
rows is carried by one vertical Metal3 spine, 0.2 um wide on a pitch of at least 1 um. Adjacent
PMOS rows on the same bulk net share one n-well rectangle, so the buried layer that the PDK derives
from it has no notch. Resistors are rppd hairpins of two segments joined on Metal1. The MIM plates
come down to Metal1 through via stacks, the top plate through TopVia1 and a Metal5 island of its
own.

The two halves of the OTA are kept apart where they would run side by side. The spines of the
booster outputs (ga, gb) and of the fold nodes (fa, fb) keep at least 6 um from each other, and
their tracks have a free track between them. With 10 fF between ga and gb, the boosters went into
a limit cycle after a wake from power-down at fast_cold, and the separation brings that coupling
to 2.6 fF. The booster loops, with the extracted wiring loads added, show 67 to 73 degrees of
phase margin at every corner (ota_booster bench, schematic OTA with those loads).

Ports are text labels in the top cell, on the spine of their net or, for a net within one row, on
its Metal1 or Metal2 track. G and GC, and X and XS, are separate ports that the amplifier joins.

Matching
--------

Every matched device is split into units of equal size, interleaved in the order given. A unit
is one finger, except for XMI/XMO and the OTA input pair (two fingers) and XKA/XKB (four
fingers). A and B are the first and second device of the pair. Dummies have every terminal on
the row's bulk net, except the mirror dummies XMD1 and XMD2, which are the schematic's own.

.. list-table::
   :header-rows: 1
   :widths: 30 8 42 20

   * - Pair
     - Row
     - Arrangement
     - Dummies
   * - M1 / M2
     - 4
     - ABBA
     - XMD1, XMD2 at both ends
   * - M3 / M4
     - 4
     - ABBAABBA
     - both ends
   * - M3C / M4C
     - 3
     - ABBA
     - both ends
   * - OTA input pair XIA / XIB
     - 10, 11
     - ABBAABBAAB over BAABBAABBA
     - both ends of each row
   * - OTA sinks XNA / XNB
     - 13, 14
     - ABBAABBAAB over BAABBAABBA
     - both ends of each row
   * - Degeneration XRA / XRB
     - 15
     - ABBA, one hairpin a unit
     - none
   * - Output mirror XMI / XMO, then XMM
     - 6
     - ABBAABBA, XMM at the right end
     - both ends
   * - Mirror cascodes XCI / XCO, then XCM
     - 7
     - ABBAABBA, XCM at the right end
     - both ends
   * - OTA loads XLA / XLB
     - 9
     - ABBAABBA
     - both ends
   * - Load cascodes XKA / XKB
     - 8
     - ABBA
     - both ends
   * - OTA cascodes XCA / XCB
     - 12
     - ABBA
     - both ends
   * - Sink bias resistors XRG / XRS
     - 15
     - ABBA
     - none
   * - Shifter booster XBA / XBB, XBNA / XBNB, XBLA / XBLB
     - 1, 2
     - AB
     - both ends
   * - OTA boosters XBA / XBB and their sources XPA / XPB
     - 12, 9
     - AB
     - both ends

The two devices of each interleaved pair have the same centroid, in both directions for the
two-row arrangements. The booster devices have one finger each, so they are placed side by side
between dummies, and their centroids are one unit apart. The IMON quarter XMM and its cascode XCM
sit beside the interleaved input and IOUT devices, not within them.

Verification
------------

``signoff/core.toml`` checks the cell alone: DRC, LVS, capacitance extraction and one row, the
follower offset of the extracted core. ``signoff run signoff/core.toml`` runs all of them.

DRC runs the PDK's KLayout decks on one thread: the main deck (front end and back end, with the
recommended rules) and the maximal deck. The cell has no error in either. The specification asks
for two of the kit's rules to be measured by a script of the project's own as well:

* LU.b, every part of an N+ area outside an n-well within 20 um of a substrate tie. The main
  deck's LU.b reports an N+ area only when no part of it is within 20 um of a tie, so an area
  whose ends are near ties and whose middle is not passes there; the maximal deck has no LU.b.
  ``tools/latchup.py`` measures every part: it grows the substrate ties by a distance until they
  cover all N+ active outside the n-wells, and prints that distance and where it is. ``make
  latchup`` runs it on ``build/gds/core.gds`` and fails over 20 um; ``make test`` runs it before
  signoff. Its tests include the deliberate bug ``tests/faults/sink_bias_in_cascode_row.patch``,
  which draws the sink bias back in the cascode row and must be measured at 20.36 um.
* the spacing beside wide lines, M1.e and M1.f on Metal1, M2.e to M5.e and M2.f to M5.f on
  Metal2 to Metal5, and TM2.bR on TopMetal2. The project has no script of its own for these; it
  relies on the decks' rules of those names.

Density rules are left to the finished chip, and antenna rules are not run.

LVS extracts the layout with Magic and compares it with netgen against the core's schematic
files. Layout dummies are shorted devices and drop out of the comparison.

Extracted wiring capacitance
----------------------------

Magic's extraction (capacitance only) gives 1,475 fF of wiring capacitance in all
(``core.wiring_fF``, CI run on 16ecdb4). The table lists the capacitance of each net to all other nets, from the
extracted layout before the 0.3 um power-down headers and the 50 kohm XRP (``signoff extract signoff/core.toml core``). The estimated wire loads that the
schematic of the core carried before it was drawn are given for comparison.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Net
     - Extracted (fF)
     - Former estimate (fF)
     - Note
   * - IN
     - 18.2
     - 8
     -
   * - G and GC
     - 13.5
     - 6
     - joined in the amplifier
   * - X and XS
     - 49.1
     - 8
     - joined in the amplifier
   * - Y
     - 39.5
     - 5
     - VC2, held by the ladder bypass
   * - S
     - 8.8
     - 5
     -
   * - OTA fold nodes fa, fb
     - 84.7, 85.2
     -
     -
   * - OTA booster outputs ga, gb
     - 32.8, 31.2
     -
     -
   * - OTA load gate da
     - 107.6
     -
     -
   * - OTA output gx (Mx gate)
     - 55.6
     -
     -
   * - Conveyor mirror gate d
     - 60.1
     -
     -
   * - Shifter booster output BO
     - 27.1
     -
     -
   * - IOUT, IMON
     - 9.0, 1.8
     -
     -

Follower offset
---------------

The row ``core_follower_offset`` (at most 1.5 mV in every sample) is measured by
``benches/core_offset.sp`` on the extracted core alone. Its ports are driven as in the amplifier.
G is joined to GC and X to XS, 10 uA flows into IN, IOUT drives the ADC load and IMON the monitor
load. Ideal sources set S to VC1 (30 mV), Y to the VC2 tap of each code, and IB, IB4 and the OTA
bias to the levels that the amplifier's schematic gives at each corner. One DC sweep steps the
four codes, and the run fails if the sweep stops short of them. A sample takes 2 to 3 s of CPU.

The table gives the worst follower offset over 20 fixed-seed mismatch samples at each corner,
from the extracted layout (``signoff run signoff/core.toml`` on the follower branch, OTA of
ac750cb). Sigma is that of the code 0 offset over the same samples. Its split by device pair
is given in Follower offset, section Split by device pair.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst (mV)
     - Sigma (mV)
   * - tt
     - 0.72
     - 0.32
   * - slow_cold
     - 0.68
     - 0.31
   * - slow_hot
     - 0.78
     - 0.34
   * - fast_hot
     - 0.88
     - 0.35
   * - fast_cold
     - 0.69
     - 0.31

Planted fault
-------------

``tests/faults/dropped_plate_via.patch`` leaves Via4 out of the MIM plate stacks, so both plates
of every capacitor float. signoff rebuilds the layout with the patch applied and requires LVS to
fail.
