.. ----------------------------------------------------------------------------
.. layout.rst  Floorplan, source returns and extraction of ona_core
.. ----------------------------------------------------------------------------

===========
Core layout
===========

1 Floorplan
===========

``ona_core`` holds the mirror array, the four cascodes and the shield, the rest of the sink cell
and the four regulation op-amps in one flat cell of 462.6 um by 392.6 um (0.182 mm2). It is drawn
by one Python script on klayout.db (``make layout``), with its own transistor, tap, contact and
MIM capacitor functions. Devices stand in rows. Each row has its substrate tie below it and a
channel of met3 tracks above it, one track a net, reached by met2 risers from the device
terminals. The tracks of nets that leave a row end on met4 lines at the right-hand side, one line
a net, where every port is labelled. The rows end at a common right edge, so the tracks to the
lines are short.

In the sink row the hold timer's lines (WKD, N1, N2, WKDB, WKDD, TN, WK and WKB) take the lowest
tracks of the channel, with the VDD and VSS tracks above them and the analog nets above those. A
switch between a timer line and an analog net has its gate contact set 1.5 um further out, so its
gate riser does not run beside the analog riser up to the channel. Before this the hold switch's
gate line ran 38 um beside the IDAC riser and the IBN track (3.4 fF and 19 fF). In the extraction
of commit 0eeb67d it couples 0.7 fF to IDAC and 0.2 fF to IBN (Design faults, section 5.7).

.. image:: ona_core_layout.png
   :width: 60%

The rows are listed below from the bottom of the cell.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Row
     - Contents
     - Note
   * - VSS join
     - met4 plate, 61.2 um by 20 um
     - every return ends on it, VSS label at its centre
   * - mirror array, 7 rows
     - 24 mirror units and the reference unit MR in a 5 by 5 plan, ring of 24 dummies
     - unit pitch 10 um by 20.5 um
   * - cascode row
     - MC0 to MC3, then MSH
     - thick oxide (hvi) over the row and its tie
   * - sink row
     - hold timer with CD, follower bias and load cascodes, follower, MSW2, MSW, MH, MRC, MH2, antenna
       diode on WKB
     - follower, hold switch and MRC next to the lines of VG, IDAC and VREFD
   * - op-amp rows 0 to 3
     - one op-amp each with its 22 um by 22 um compensation capacitor, antenna diodes on EN_k
       and ENB_k
     - drawn alike, inputs and output stage next to the capacitor

The Onastim architecture (section 7) places each op-amp beside its own cascode and the follower
and hold switch beside the reference unit. In this first layout the op-amp rows are stacked above
the sink row, and the follower and hold switch end the sink row, so the drain and gate lines of
the four segments differ in length (section 4).

MSH takes its width and fingers from two constants at the top of the script and ends its row, so
a change of its size redraws MSH alone and the cascodes keep their shape and spacing. It is drawn
at W = 60 um with six fingers, a cascode's width.

2 Mirror array
==============

Every mirror unit is its own nfet_01v8 (W = 12 um, L = 3 um, two fingers), so each carries its
own mismatch. A segment holds 216 um2 of gate. Units of 1176 um2 a segment would keep a single
pulse within 0.5% at 3 sigma, but they and the larger op-amp input pair broke the wake at code 1
(Design faults, sections 2.9 and 2.11), so the drawing keeps the earlier units. The two units of
each pair sit point-symmetrically about MR at the centre, so every
segment's six units share MR's centroid. The plan below gives the segment of each unit, row 4 at
the top.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Row
     - Column 0
     - Column 1
     - Column 2
     - Column 3
     - Column 4
   * - 4
     - 2
     - 3
     - 2
     - 1
     - 0
   * - 3
     - 0
     - 1
     - 1
     - 0
     - 3
   * - 2
     - 3
     - 2
     - MR
     - 2
     - 3
   * - 1
     - 3
     - 0
     - 1
     - 1
     - 0
   * - 0
     - 0
     - 1
     - 2
     - 3
     - 2

A ring of dummy units with gate, source and drain on VSS surrounds the plan, so every active unit
sees the same neighbours. The array rows stand at one pitch, so the pairs stay symmetric in both
directions.

3 Source returns
================

Every unit's source, MR's source and every op-amp's VSS run on their own metal to the join: the
source bar (met1), one met2 riser, one met3 track and one met4 return 1 um wide. No metal is
shared between segments before the join, where the returns land side by side at a pitch of
1.6 um. The unit returns are ordered as the array, so the two units of a pair land
symmetrically about MR's return at the centre of the plate. Six dummy-row ties land at the left,
and the seventh, the cascode row, the sink row and the op-amps at the right. The level above must
take VSS from the centre of the plate.

The estimate below was made on the drawing of commit 0eeb67d, whose array and returns the present
drawing keeps unchanged.

Capacitance-only extraction cannot show a shared resistance, so it is estimated here from the
sheet and contact resistances of the kit's Magic extraction rules (met4 47 mOhm a square, via
4.5 Ohm, via2 and via3 3.41 Ohm, diffusion contact 185 Ohm, mcon 9.3 Ohm). The plate carries
3.76 mOhm a pitch between landings. At code 63 every unit carries 6.3 uA, and the section next
to the k-th landing from one end of the units carries k units' current.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Shared path at the outermost unit landing
     - Four segments
     - One segment
   * - units landing on the same half of the plate
     - 1.85 uV
     - 0.14 uV to 0.78 uV
   * - four op-amps at about 10 uA each, across twelve pitches
     - 1.80 uV
     - 0.45 uV

The op-amp current is taken from its device ratios (1 uA in each of four bias branches, 3 uA in
each folding branch). The sink row's own current does not depend on the segments. The drop at
the far unit therefore changes by at most 3.1 uV with the number of active segments, which moves
its current by 0.004% at a gm/Id of 12 per volt, against 0.095% for a met1 strap of 1.25 Ohm a
pitch shared by five units (design review, case C4).

Each unit's own return is not shared but is not small. For the unit farthest from the join it is
about 44 Ohm (diffusion contacts 5.4 Ohm, mcon 0.3 Ohm, vias 11.3 Ohm, the met2 riser up to
6.7 Ohm, 104 um of met3 track 14.3 Ohm, 119 um of met4 return 5.6 Ohm), which drops 275 uV at
6.3 uA and lowers that unit's current by about 0.3%. That drop follows the unit's own current
only, so it is the same in the cathodic and anodic phases and for any number of active segments.
The track and the return grow linearly across the array, so the two units of a pair carry the
same total and every segment sees the same source resistance. MR's return is about the average
of a pair's, which keeps the mirror ratio.

4 Extracted capacitance
=======================

Magic extracts 3979 fF of wiring capacitance in all, without resistance (``signoff run
signoff/ona_core.toml`` at commit 04bb1cd). The table below gives the wiring capacitance of the
nets that the sink cell used to load with wire estimates, summed over every coupling capacitor on
the net.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Net
     - Former estimate
     - Extracted, all couplings
     - Extracted, to VSS
   * - SINK
     - 30 fF
     - 26.9 fF
     - 9.1 fF
   * - SHIELD
     - 30 fF
     - 52.4 fF
     - 4.1 fF
   * - VREFD
     - 15 fF
     - 174.5 fF
     - 62.4 fF
   * - VG
     - 50 fF
     - 327.9 fF
     - 208.2 fF

The drain and gate lines of each segment are given in the next table from the same extraction.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Segment
     - D_k, all couplings
     - D_k, to VSS
     - G_k, all couplings
     - G_k, to VSS
   * - 0
     - 190.9 fF
     - 86.4 fF
     - 123.3 fF
     - 66.0 fF
   * - 1
     - 198.6 fF
     - 86.8 fF
     - 130.0 fF
     - 63.1 fF
   * - 2
     - 190.1 fF
     - 64.5 fF
     - 138.5 fF
     - 63.2 fF
   * - 3
     - 223.0 fF
     - 106.4 fF
     - 133.7 fF
     - 67.5 fF

Of the 26.9 fF on SINK, part couples to SHG and SHIELD inside MSH, whose drain
strips run between its gates and its source strips. MSH's drain diffusion is drawn with 0.29 um
strips, 8.7 um2 in all, which is the area that the schematic assumes. The drain lines carry far
more than their former estimates, because each runs through five array rows, most of it beside
source returns, and up the stack of op-amp rows. D3 reaches the highest op-amp row and carries
the most. The gate lines G0 to G3 carry nearly the same capacitance to VSS whatever their length,
so most of it sits in the op-amp row itself, at the output devices and the capacitor's plates.
The loop bench's wire loads were read from the drawing of commit ab4de2e (D_k 191 fF to 224 fF,
VREFD 176 fF), within 1% of this drawing's. The loop step bench simulates the extracted core
itself.

5 Antenna check
===============

The sign-off runs no antenna rules, so ``make antenna`` runs the kit's antenna check in Magic on
every drawn cell (the list DRAWN in the Makefile), and ``make check`` runs it before the tests.
Magic reads the cell's GDS, extracts it and runs ``antennacheck``, and any violation, a missing
layout or a run that stops before the check has finished fails the target. The enable lines EN0
to EN3 and ENB0 to ENB3 and the sleep line WKB reach small gates on long met3 tracks, so each has
a diode_pw2nd_05v5 of 1.5 um by 1.5 um in the row of those gates, and in the schematics. Magic
reports no violation (commit 04bb1cd). Without the diodes it reported nine, with ratios of 1,326 to 3,702 against the limit of
400 (Onastim design review, section 4, case D6).

6 Simulation views
==================

The channel configuration lists ``ona_core`` with this layout in place of ``ona_sink`` and
``ona_ota``, so every channel bench simulates the extracted core, and the sink cell has lost its
wire estimates. The loop bench needs the op-amp output and the cascode gate apart to break each
loop at G_k, which the drawn core joins inside, and the DAC bench drives the sink with its
cascode gates grounded. Both decks therefore include the schematic netlists of ``ona_sink`` and
``ona_ota`` themselves. The loop bench adds the extracted capacitances of D0 to D3, G0 to G3 and
VREFD from the table above as its wire loads.

7 Verification
==============

The size above and the runs below are from commit 04bb1cd (``signoff run
signoff/ona_core.toml`` and ``make antenna``).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Run
     - Result
     - Netlist
   * - signoff run on ona_core, DRC
     - no violation in the kit's KLayout deck or Magic's full rules
     - build/layout/ona_core.gds
   * - signoff run on ona_core, LVS
     - 172 devices and 24 ports match
     - xschem netlist of ona_core
   * - make antenna
     - no violation
     - build/layout/ona_core.gds
   * - signoff run on ona_core, fullscale_core, bench core
     - 151.16 uA to 151.18 uA at the four corners, limits 143.64 uA to 158.76 uA
     - Magic extraction, capacitance only
   * - signoff run on ona_core, fault layout_segment_pair
     - caught by LVS (segment 0 with four units, segment 1 with eight)
     - patched script

The core mismatch bench of the channel configuration simulates the extracted core with 50
mismatch samples at tt (Segment mismatch and rotation).
