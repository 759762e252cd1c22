.. ----------------------------------------------------------------------------
.. architecture_changes.rst  Where the circuit departs from the architecture
.. ----------------------------------------------------------------------------

=====================
Architecture changes
=====================

The circuit follows the Onastim architecture document in its blocks, ports, timing and budgets,
with the departures below. Each was made to meet a row of the specification that the planned
circuit missed in simulation, or to close a case of the second design review. Figures are from
development runs of the schematic netlists at the corner named, except where a sign-off run is
named.

1 Cascode shield in ona_sink
============================

The architecture puts the four g5v0d10v5 cascode drains directly on SINK. In simulation, a drain
above about 3 V leaks impact-ionization body current to VSS, and that current is counted as
electrode current in whichever phase holds SINK high. One shield device (MSH, nfet_g5v0d10v5,
W = 120 um, gate on WK) now carries the whole sink current from SINK to a node SHIELD on which the
four cascode drains sit. Its gate at the 1.8 V wake level holds SHIELD near 0.6 V to 1.0 V.
SINK now carries one large drain instead of four, and the sink cell's own capacitance on SINK is
0.11 pF (small-signal, 1 MHz, SINK at 2.5 V, tt). The shield also opens in sleep. The Verilog-A model, when it is built, must take the
segment output resistance seen through the shield.

2 Clamp gate during the phases
==============================

The architecture holds MD's gate at VDD for the whole wake, so MD also catches SINK when the
electrode cannot take the current and COMP never rises. MDG now falls 50 ns (ff_hot) to 102 ns (ss_hot) after each
phase starts (longer than the bridge's own switching, so the sink current always has a path) and
rises within 1 ns of the phase's end, before the bridge opens.

3 Code latch
============

CODE is latched in ona_ctrl, transparent while WAKE is low and held while it is high, so both
phases of a pulse use one code.

4 VG follower and hold switch timing
====================================

The architecture holds VG on the mirror gates alone in sleep, and VG leaks away in a long sleep.
ona_sink now has a VDD pin and a follower (lvt PMOS input pair, NMOS mirror loads at the current
density of a mirror unit at code 1) that copies the reference gate on the IDAC node onto VG
through a small switch at each wake. A slow ramp inside the cell, squared by two skewed inverters,
then opens that switch and closes the hold switch between the IDAC node and VG, about 1 us
(ff_hot) to 3.5 us (ss_cold) after WAKE rises. The reference unit keeps its own diode connection
on the IDAC node. The follower is off in sleep. With it, the active overhead of the channel bench at tt rose from
41.5 uA to 45.0 uA (sign-off runs of commits f7f9255 and ef942f0).

5 Shield gate level
===================

The shield gate no longer sits on WK. A new cell, ona_shg, takes 1 uA from a gated output of
ona_bias (IBS), mirrors it twice into a pfet_g5v0d10v5 pair on VSTIM and drives 2 uA into a
diode-connected nfet_g5v0d10v5 whose source is VDD. Its output SHG therefore sits one body-biased
gate voltage above VDD (3.07 V at ss_hot, 3.27 V at tt and 3.41 V at ff_hot in development runs of
the cathodic bench), and a pull-down on WKB holds it at VSS in sleep. SHIELD follows at 1.80 V to
2.25 V, so at the highest cathodic SINK (about 4 V at low codes and 5.5 V) MSH holds under 2.2 V
and the cascodes under 2.1 V. In a DC sweep of SINK at ss_hot, four segments on, the excess sink
current at 3.6 V fell from 0.031 % with the gate on WK to 0.0003 %. With the larger drive MSH is now
a cascode's width (60 um) instead of twice it, which halves its drain on SINK.

6 Clamp level and clamp gate
============================

With SHIELD near 2 V, a clamp from VDD (SINK near 0.6 V between phases) let SHIELD fall with SINK
and jump back at each cathodic start. The jump kicked the cascodes, and the cathodic current at
ss_cold rose by 0.17 % over the phase, against the 0.1 % droop limit. MD's drain is now VSTIM and
its gate is switched between VSS and a second level SHC, built in ona_shg like SHG but with its own
1.8 pF MIM capacitor so that charging MD's gate does not pull the shield gate. Between phases SINK
waits one gate voltage below SHC, about 2 V, close to SHIELD, and the droop figure at ss_cold is
0.011 %. Because the anodic SINK lies below that level at low codes (about 1.5 V at code 8), MD's
gate is held at VSS for the whole of each phase by a fifth level shifter and an inverter between
SHC and VSS (MPH, MNH in ona_bridge), and MDG now falls as each phase starts instead of 50 ns to
100 ns later. MD is 20 um wide instead of 40 um.

7 Reference branch on in sleep
==============================

Only standby, with the bench reference off, is limited, so every part of the reference path that
the bench reference alone feeds stays on in sleep. The DAC keeps its code (the DB lines follow the
code latch alone), the reference cascode bias IBN and the DAC cascode bias VBPC are no longer
gated, and the gated bias outputs of ona_bias run into VSS in sleep instead of stopping. A
stopped output fell into triode, and the charge that its 8 um channel gave back at wake moved the
IREF gate line, and every DAC unit with it, by 30 mV (ff_hot). In sleep the macro now draws the
bench reference and up to 15 uA more at code 63 (code-dependent DAC current, the bias dumps and
IBN), all of it mirrored from the bench reference, and nothing of it in standby.

8 VG follower and sleep hold
============================

The follower's tail is 12 uA instead of 3 uA, its loads are four times wider (480 um) to keep the
code-1 current density, and its input pair is 4 um long. Its bias, like the reference branch's,
stays on in sleep, and a second hold switch (MH2, on WKB) joins VG to the reference branch while
WAKE is low, so VG no longer leaks away in a long sleep. A second switch (MSW2, on WK) in series
with MSW keeps the follower off VG in sleep. At wake MH2 opens, the follower drives VG through the
op-amps' power-up kick on VREFD and the IDAC node, and the ramp-timed hold switch then hands VG
back to the reference branch. In development runs of the wake bench on the extracted core (commit
of this change) the code-1 wake at ff_hot fell from 4.52 us to 2.88 us and the slowest case is
4.54 us (ss_hot, code 63). The 2.5 us target is missed at ss_cold and ss_hot, where the ramp
closes the hold switch 3 us to 4 us after WAKE and the follower's systematic offset (about 4.5 mV
at code 63) and the hand-over kick (about 2 mV at code 1) are removed only then. A shorter ramp
took the code-1 wake at ff_hot to 9.4 us, because the ramp is three times faster there, and a
dummy switch against the hand-over charge helped at ss_hot but took ss_cold to 5.8 us.

9 Core floorplan
================

The architecture places the mirror array below the cascode row and the four op-amps about the
array's axes, each beside its own cascode. The drawn core puts the op-amps and the cascode row in
one column and the array with the rest of the sink cell in another, with a spine of met4 lines
between them, because every track of a row runs to one spine and two columns facing it never
cross. Op-amps 0 and 1 stand below the cascode row and op-amps 2 and 3 above it, mirrored, and the
array's rows face the cascode row across the spine. Op-amps 1 and 3 stand one op-amp away from
the cascode row, so G1 and G3 run about 95 um in the spine against 44 um and 51 um for G0 and G2
(Core layout, section 1). The source returns follow the architecture, each unit and each op-amp on
its own metal to one join (Core layout, section 3). With the extracted capacitances on the loop
bench the regulation loops keep 80 degrees of margin at code 1 at tt (``signoff sim`` of the loop
bench on commit a4ff4cc).

10 Model bench
==============

The architecture gives the model one command bench that also runs the whole channel on
transistors at the nominal sample. The project splits it in two. The ``model`` bench makes the
model's parameters from the DAC, core and bridge block runs, runs the model for four and 64
pulses, and at the nominal sample compares the model's full-scale current with the channel's
cathodic bench. The ``channel`` bench makes the same parameters afresh and runs the model's four
pulses beside the whole channel on transistors, so that one channel transient serves both the
channel's rows and the row that holds the model's nominal imbalance against the transistors. The
50 mismatch samples and the planted fault of the core then rerun only the short bench. A second
row of the project's own holds each single pulse of the model within 0.1% at nominal devices,
where the segments differ only as drawn, and catches a segment drawn differently from the others,
which rotation would hide from every four-pulse figure.

The bridge block run keeps the transistor control, level shifters, shield levels and bridge, and
puts the model in place of the DAC and core. Its phase charges less those of the same pulse
behind the model bench's smooth switches are the model's edge charges, so the model carries what
the bridge adds beyond an ideal switch, and the SINK capacitance comes from the core's own ramps.

11 Hold timer and buffer loads
==============================

The ramp of section 4 ran three times faster at ff, 0 C, 1.98 V than at ss, 0 C, 1.62 V, so no
single delay could wait out the wake kicks on the IDAC node at code 1 and still remove the
buffer's offset at code 63 within 2.5 us. The ramp now charges the delay capacitor with two
currents from WK: a seventh of the buffer bias (MPD), which the bench reference
sets, and a quarter of the reference current (MTN, a quarter unit on VG, mirrored by MTP and
MTQ). The hold switch therefore closes about 0.5 us after WAKE at code 63, where the reference
branch settles VG in about 0.1 us, and 2.4 us to 3.0 us after it at code 1, where the buffer
alone has VG right and the wake kicks have died (probe runs of the wake bench at the four
corners, commit 0eeb67d). Three balanced inverters (MV1, MV3, MV4) square
the ramp and a fourth (MV2) closes MH a gate delay after MSW opens. MSW is twice MH, so the charge
it gives VG at opening meets both halves of MH's. The buffer's loads are cascoded (MCA, MCB, on a
bias VCAS from MPC and MNC), which brings its offset at code 63 from 4.5 mV to 0.7 mV to 1.0 mV
in operating points of the buffer alone at ss_cold and ff_hot, and MSW2
and MSW are short (0.15 um) and wide, so VG follows the buffer through the wake kicks. In the
drawn core the timer's lines take the lowest tracks of the hold row's channel, below VDD and VSS,
and a switch between a timer line and an analog net has its gate contact set 1.5 um clear of the
analog riser (Core layout, section 1). The wake rows then read 1.2 us to 2.4 us at every corner
and code, and standby at ff_hot stays at 61 nA (commit 0eeb67d, Design faults, section 5.7).

12 Model inside the transistor bridge
=====================================

The model's pulse runs no longer put the model behind smooth switches and an ideal 2 V clamp.
They carry the macro's own control, bias, shield levels, five level shifters and bridge around
the model, which stands in for the DAC and core alone, so the model's own edge charges are zero
there and the bridge block run of section 10 is gone. The bridge's phase charges are still printed
for the record, as the first transistor pulse less the same pulse behind ideal switches. The
four-pulse run through the transistor bridge takes about 27 s of analysis a sample against a few
seconds before, so the 64-pulse record left the sign-off bench for ``make model-records``, which
runs it through the transistor bridge as well. The comparator now loads its bias line in the
model's block runs, and the DAC's code lines reach it through 1 kOhm (Onastim design review,
section 4, case D4). With these changes the whole of ``.ci/run`` took 123.8 CPU minutes and 19.1
minutes on 8 cores (clean clone of commit 04bb1cd under a folder with a capital), within the
150 CPU minutes that the architecture (section 5.5) sets aside for the specification's benches.
