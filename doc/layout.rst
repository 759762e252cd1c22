.. ----------------------------------------------------------------------------
.. layout.rst  Floorplan, source returns and extraction of ona_core
.. ----------------------------------------------------------------------------

===========
Core layout
===========

1 Floorplan
===========

``ona_core`` holds the mirror array, the four cascodes and the shield, the rest of the sink cell
and the four regulation op-amps in one flat cell of 219.7 um by 224.4 um (0.049 mm2), of which
14.3 % is device diffusion and capacitor. It is drawn by one Python script on klayout.db (``make
layout``), with its own transistor, tap, contact and MIM capacitor functions. Devices stand in
rows. Each row has its substrate tie below it and a channel of met3 tracks above it, one track a
net, reached by met2 risers from the device terminals. The rows stand in two columns with a spine
of met4 lines between them, one line a net, where every port is labelled. Rows of the left column
end at the spine and rows of the right column start at it, so every track to the spine is short,
and a line serves only the rows that it joins, so lines whose spans do not overlap share a place in
the spine. Lines of nets that only one column uses sit on that column's side of the spine, and the
script checks that no track of one column meets a track of the other. Where the shared lines of
D0 to D3, VREFD and VDD admit no order that keeps the two columns' tracks apart, the script lifts
the right column in steps of 50 nm until one does. The unit and dummy returns stand last in the
spine, beside the array, and end below the sink rows, so those rows start over them. Tracks stand
at a pitch of 0.65 um, lines at 0.9 um.

The left column holds the op-amps and the cascode row. Op-amps 0 and 1 stand below the cascode row
and op-amps 2 and 3 above it, mirrored, so that each op-amp's signal row (input pair, output stage,
enable switches) faces the cascode row and op-amps 0 and 2 touch it. The right column holds the
mirror array on the VSS join and above it the rest of the sink cell, folded into four rows. The
array's rows face the cascode row across the spine, so the drain lines D0 to D3 run 81 um to 145 um
in the spine and the gate lines G0 to G3 44 um to 97 um (against 210 um to 331 um and 92 um to
212 um in the earlier drawing).

The cascode row is ringed by its substrate tie, drawn as a p+ ring on the row's own return, inside
the thick-oxide layer, and by an n-well ring on VDD 1.5 um outside that layer, which collects
carriers between the 5 V row and the 1.8 V devices.

In the hold row the hold timer's lines (WKDB, WKDD, WK and WKB) take the lowest tracks of the
channel, with the VDD and VSS tracks above them and the analog nets above those. A switch between
a timer line and an analog net has its gate contact set 1.5 um further out, so its gate riser does
not run beside the analog riser up to the channel. In the spine the timer's lines stand at the far
end of the right column's lines, away from IDAC, VG and IBN. In the extraction of commit a4ff4cc
WKDD, the hold switch's gate line, couples 0.5 fF to IDAC and 0.1 fF to IBN.

.. image:: ona_core_layout.png
   :width: 60%

The rows are listed below, each column from the bottom of the cell.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Row
     - Contents
     - Note
   * - VSS join
     - met4 plate, 20 um high, below the spine
     - every return ends on it, VSS label at MR's return
   * - left: op-amps 1 and 0
     - two rows each: the bias row (bias branches, tail source and the 22 um by 22 um
       compensation capacitor) and the signal row (input pair, folded cascode, output stage,
       every enable switch and the antenna diodes on EN_k and ENB_k)
     - signal row next to the cascode row
   * - left: cascode row
     - MC0 to MC3, then MSH, p+ ring, thick oxide, n-well ring
     - between the op-amps
   * - left: op-amps 2 and 3
     - as op-amps 0 and 1, rows in the reverse order
     - signal row next to the cascode row
   * - right: mirror array, 7 rows
     - 24 mirror units and the reference unit MR in a 5 by 5 plan, ring of 24 dummies
     - unit pitch 9.2 um by 17.5 um
   * - right: hold row
     - MRC, MH2 with the antenna diode on WKB, MH, MSW, MSW2, follower bias
     - next to the lines of VG, IDAC and VREFD
   * - right: timer row
     - MND, the timer's inverters MV2 to MV1, MPD, MTQ, MTP, MTN and CD
     - drivers of WKDB and WKDD beside the spine
   * - right: follower row
     - MIA, MIB and the first halves of MLA and MLB
     -
   * - right: load row
     - MCA, MCB and the second halves of MLB and MLA
     - halves crossed over the two rows

The small gates of the enable switches sit in the low signal row next to the spine and the
capacitor in the bias row, because a tall row gives each gate a long met2 riser (Design faults,
section 2.14). MLA and MLB are each drawn as two halves of 24 fingers, which extraction joins into
the schematic's 48.

MSH takes its width and fingers from two constants at the top of the script and ends its row, so
a change of its size redraws MSH alone and the cascodes keep their shape and spacing. It is drawn
at W = 60 um with six fingers, a cascode's width.

Each capacitor's top plate reaches its track in the channel on a met4 strap, so a bias row is no
taller than its capacitor's plates. The core's area of 49,294 um2 is within the architecture's
0.05 mm2, and the core's own configuration holds it there as a goal. Beside the array the spine
takes 56 um of the width, 22 um of it the 25 unit and reference returns that the single-point
join asks for, and the four capacitors set most of the left column's height.

2 Mirror array
==============

Every mirror unit is its own nfet_01v8 (W = 12 um, L = 3 um, two fingers), so each carries its
own mismatch. A segment holds 216 um2 of gate. Units of 1176 um2 a segment would keep a single
pulse within 0.5% at 3 sigma, but they and the larger op-amp input pair broke the wake at code 1
(Design faults, sections 2.9 and 2.11), so the drawing keeps the earlier units. The two units of
each pair sit point-symmetrically about MR at the centre, so every
segment's six units share MR's centroid. The plan below gives the segment of each unit, row 4 at
the top and column 0 next to the spine.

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

A ring of dummy units with gate, source and drain on one VSS return of their own surrounds the
plan, so every active unit sees the same neighbours. The array rows stand at one pitch, so the pairs stay symmetric in both
directions.

3 Source returns
================

Every unit's source, MR's source and every op-amp's VSS run on their own metal to the join: the
source bar (met1), one met2 riser, one met3 track and one met4 return 0.5 um wide. No metal is
shared between segments before the join, where the returns land side by side at a pitch of
0.9 um. The unit returns are ordered as the array, so the two units of a pair land
symmetrically about MR's return. The op-amps and the cascode row land at the left end of the
plate, beyond the lines of D0 to D3, VREFD and VDD, the rest of the sink cell just left of the
units, and the dummies at the right end. The level above must take VSS from the plate at MR's return, where the VSS
label stands.

Capacitance-only extraction cannot show a shared resistance, so it is estimated here from the
sheet and contact resistances of the kit's Magic extraction rules (met3 and met4 47 mOhm a square,
via 4.5 Ohm, via2 and via3 3.41 Ohm, diffusion contact 185 Ohm, mcon 9.3 Ohm) and the drawing of
commit a4ff4cc. The plate carries 2.12 mOhm a pitch between landings. At code 63 every unit
carries 6.3 uA, and the section next to the k-th landing from one end of the units carries the
current of the active units beyond it. The op-amps' current crosses the twelve landings of the
left half on its way to MR's return.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Shared path at the outermost unit landing, left half
     - Four segments
     - One segment
   * - units landing on the same half of the plate
     - 1.03 uV
     - 0.24 uV to 0.28 uV
   * - op-amps at about 10 uA each, across twelve pitches
     - 1.02 uV
     - 0.25 uV

The op-amp current is taken from its device ratios (1 uA in each of four bias branches, 3 uA in
each folding branch). The current of the cascode row and the rest of the sink cell does not
depend on the segments. The drop at the far unit therefore changes by at most 1.6 uV with the
number of active segments, which moves its current by 0.002% at a gm/Id of 12 per volt, against
0.095% for a met1 strap of 1.25 Ohm a pitch shared by five units (design review, case C4). The
right half carries the units' term alone (1.04 uV and 0.24 uV to 0.28 uV).

Each unit's own return is not shared but is not small. For the unit farthest from the join it is
about 40 Ohm (diffusion contacts 5.4 Ohm, mcon 0.3 Ohm, vias 11.3 Ohm, the met2 riser up to
6.6 Ohm, 50 um of met3 track 6.9 Ohm, 96 um of met4 return 9.0 Ohm), which drops 249 uV at
6.3 uA and lowers that unit's current by about 0.3%. That drop follows the unit's own current
only, so it is the same in the cathodic and anodic phases and for any number of active segments.
The track grows with the unit's column and the return with its row, so the track and return of
the two units of a pair add up to 22.7 Ohm to 22.9 Ohm for every pair and every segment sees the
same source resistance. MR's track and return come to 11.5 Ohm, half a pair's, which keeps the
mirror ratio.

4 Extracted capacitance
=======================

Magic extracts 2870 fF of wiring capacitance in all, without resistance (``signoff run
signoff/ona_core.toml`` at commit a4ff4cc, against 3979 fF in the earlier drawing). The table below
gives the wiring capacitance of the nets that the sink cell used to load with wire estimates,
summed over every coupling capacitor on the net.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Net
     - Former estimate
     - Extracted, all couplings
     - Extracted, to VSS
   * - SINK
     - 30 fF
     - 13.6 fF
     - 2.8 fF
   * - SHIELD
     - 30 fF
     - 56.5 fF
     - 5.3 fF
   * - VREFD
     - 15 fF
     - 111.9 fF
     - 25.7 fF
   * - VG
     - 50 fF
     - 238.4 fF
     - 160.2 fF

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
     - 119.1 fF
     - 52.5 fF
     - 90.6 fF
     - 52.5 fF
   * - 1
     - 118.9 fF
     - 56.2 fF
     - 93.6 fF
     - 55.3 fF
   * - 2
     - 108.2 fF
     - 37.7 fF
     - 87.4 fF
     - 51.4 fF
   * - 3
     - 130.1 fF
     - 63.9 fF
     - 95.7 fF
     - 52.7 fF

Most of SHIELD's capacitance couples to the drain lines, SINK and the cascode gates inside the
cascodes and MSH, whose drain strips run between their gates and source strips. MSH's drain diffusion is
drawn with 0.29 um strips, 8.7 um2 in all, which is the area that the schematic assumes. The
drain lines carry more than their former estimates, because each reaches three to five array rows
and crosses the right-hand returns to the spine. D3 reaches the most array rows and carries the
most. The gate lines G0 to G3 carry nearly the same capacitance whatever their length, so most of
it sits in the op-amp rows, at the output devices and the capacitor's plates. The loop bench's
wire loads are the totals of this table. The loop step bench simulates the extracted core
itself.

5 Antenna check
===============

The sign-off runs no antenna rules, so ``make antenna`` runs the kit's antenna check in Magic on
every drawn cell (the list DRAWN in the Makefile), and ``make check`` runs it before the tests.
Magic reads the cell's GDS, extracts it and runs ``antennacheck``, and any violation, a missing
layout or a run that stops before the check has finished fails the target. The enable lines EN0
to EN3 and ENB0 to ENB3 and the sleep line WKB reach small gates on long met3 tracks, so each has
a diode_pw2nd_05v5 of 1.5 um by 1.5 um in the row of those gates, and in the schematics. Magic
reports no violation (commit a4ff4cc). Without the diodes the earlier drawing had nine, with
ratios of 1,326 to 3,702 against the limit of 400 (Onastim design review, section 4, case D6).
The enable switches of each op-amp and its diodes stand together at the spine end of its signal
row, and MND starts the timer row, so WKDB, WKDD and the enable lines of the signal rows need no
diodes of their own.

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

The size above and the runs below are from commit a4ff4cc (``signoff run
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
   * - signoff run on ona_core, goal on ona_core.area_um2
     - 49,294 um2, at most 50,000 um2
     - build/layout/ona_core.gds
   * - signoff run on ona_core, fault layout_segment_pair
     - caught by LVS (segment 0 with four units, segment 1 with eight)
     - patched script

The core mismatch bench of the channel configuration simulates the extracted core with 50
mismatch samples at tt (Segment mismatch and rotation).
