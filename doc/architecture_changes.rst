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
