.. ----------------------------------------------------------------------------
.. datasheet.rst  Onastim biphasic stimulator channel, datasheet
.. ----------------------------------------------------------------------------

================================================
Onastim one-channel biphasic current stimulator
================================================

1 Description
=============

Onastim is a one-channel biphasic current stimulator macro for implanted nerve stimulators on
SKY130. A 6-bit current DAC with 0.1 uA steps, fed by a 1.6 uA bench reference, sets the
amplitude, and four matched regulated-cascode sink segments carry it at 1:6 each. All four
segments conduct in the 50 us cathodic phase (151.2 uA at code 63) and one segment conducts in the
200 us anodic phase (37.8 uA). A 2-bit counter in the sequencer hands the anodic phase to the next
segment on every pulse, so the mismatch of the segments cancels over each group of four pulses
with no trim or calibration. A 5 V H-bridge steers the current through the electrode, a
comparator flags a cascode gate that runs out of headroom, and between pulses the macro sleeps.

The signal path is shown below.

::

   IREF 1.6 uA -> ona_bias -> ona_dac (6 b) -> IDAC -> ona_core (reference branch, 4 segments)
                                                          |  G0..G3 -> ona_comp -> COMP
   WAKE CATH ANOD SEG[3:0] CODE[5:0] -> ona_ctrl -> ona_ls x5 -> ona_bridge -> E1, E2
                                                          ^
                               ona_shg (shield and clamp levels from VSTIM)

The sink and its four op-amps (``ona_core``) are drawn common-centroid and extracted, and every
channel figure below was simulated on that extraction. The other cells are xschem schematics
with estimated wire loads. The pulse sequencer (``rtl/ona_seq.sv``) is synthesisable
SystemVerilog.

2 Pins
======

The macro's pins are given in the following table.

========= ========= ============== ===============================================================
Pin       Direction Range          Function
========= ========= ============== ===============================================================
VDD       supply    1.62 to 1.98 V core supply and anodic source
VSTIM     supply    4.5 to 5.5 V   stimulus supply, cathodic source, clamp and shield gate levels
VSS       ground    0 V            substrate and sink return
IREF      input     analog         1.6 uA drawn from the pin by the reference, 0 A in standby
VCREF     input     analog         compliance threshold, 1.30 V
CODE[5:0] input     1.8 V logic    amplitude, 0.1 uA of DAC current per LSB, latched while WAKE is high
WAKE      input     1.8 V logic    powers up op-amps, comparator, shield level and clamp
CATH      input     1.8 V logic    cathodic phase, E2 to VSTIM and E1 to the sink
ANOD      input     1.8 V logic    anodic phase, E1 to VDD and E2 to the sink
SEG[3:0]  input     1.8 V logic    segment enables, all four cathodic and one anodic
E1, E2    inout     0 V to VSTIM   electrode, E1 stimulating and E2 return
COMP      output    1.8 V logic    high while a cascode gate is above VCREF, valid while CATH or ANOD is high
========= ========= ============== ===============================================================

The sequencer's pins are CLK, RST_N and RUN in, and WAKE, CATH, ANOD, SEG[3:0] and ROT[1:0] out.

3 Operating conditions
======================

The macro is specified over the conditions of the following table. Every figure of this datasheet
is given at the four corners named in it.

================================ ===================================================
Condition                        Value
================================ ===================================================
Core supply VDD                  1.62 V to 1.98 V
Stimulus supply VSTIM            4.5 V to 5.5 V
Temperature                      0 C to 70 C
Bench reference IREF             1.6 uA, through 1 GOhm or more
Sequencer clock                  200 kHz (5 us a cycle), pulses 300 us apart
Electrode                        6 kOhm in series with 7 nF
Corner tt                        tt devices, 1.8 V, 5.0 V, 27 C
Corner ss_cold                   ss devices, 1.62 V, 4.5 V, 0 C, resistors and capacitors high
Corner ss_hot                    ss devices, 1.62 V, 5.5 V, 70 C, resistors and capacitors high
Corner ff_hot                    ff devices, 1.98 V, 5.5 V, 70 C, resistors and capacitors low
================================ ===================================================

4 Pulse timing
==============

While RUN is high the sequencer starts a pulse every 60 cycles. The outputs of each cycle of a
pulse are given in the following table.

======= ==== ========= ==== ==== ==========
Cycles  WAKE SEG[3:0]  CATH ANOD Bridge
======= ==== ========= ==== ==== ==========
0-1     1    1111      0    0    clamp
2-11    1    1111      1    0    cathodic
12      1    1111      0    0    clamp
13      1    one-hot k 0    0    clamp
14-53   1    one-hot k 0    1    anodic
54      1    one-hot k 0    0    clamp
55-59   0    0000      0    0    open
======= ==== ========= ==== ==== ==========

The rotation counter k steps at cycle 55. RUN falling ends stimulation only after the pulse with
k = 3, so every group of four pulses completes and its mismatch cancels, and RUN rising again
before then simply continues the train.

5 Electrical characteristics
============================

.. include:: datasheet_tables.rst

6 Charge balance
================

6.1 Four pulses and longer records
----------------------------------

The four-pulse imbalance is the net charge through the electrode over four rotated pulses,
divided by their cathodic charge, with no shorting phase. Its figures on transistors at code 63
and at codes 8, 16 and 32 are in section 5. The code sweep (Charge imbalance against the code,
``make codesweep``) gives the imbalance on transistors at codes 1 to 63 at tt and ss_hot, and
0.1% holds from code 8 up (commit ab4de2e). Below code 8 the fixed charge of the phase edges is larger than 0.1%
of the phase charge. The model's records (Model records,
``make model-records``) give the imbalance over 1,024 pulses and at every code.

.. image:: codesweep.png

.. image:: model_imbalance_code.png

6.2 Single pulses
-----------------

A single pulse carries its anodic segment's mismatch, which only the next three pulses cancel.
Single-pulse imbalance is a measured figure. On transistors, the whole channel run at five fixed
mismatch seeds at tt gave single pulses from -0.57% to +0.82% and four-pulse figures from
0.0092% to 0.0113% (Segment mismatch and rotation, commit ab4de2e). The core mismatch bench gives
a segment-share sigma over mean of 0.0043 to 0.0054 over 50 samples (sign-off run of commit
840151a), about 1.3% to 1.7% for a single pulse at 3 sigma, above the 0.5% that the architecture
now sets. Larger op-amp input pairs and mirror units reached 0.0015 but broke the wake at code 1,
so they are not built (Design faults, sections 2.9 and 2.11). The model, with its parameters taken
from each of the 50 samples of the same run, gave single pulses from -1.39% to +1.31% with a sigma
of 0.48%, so a single pulse lies within 1.45% of the mean at 3 sigma, while the four-pulse figure
of the same samples stays between 0.0080% and 0.0111% (section 5).

The channel's four pulses at tt are shown below.

.. image:: channel_tt.png

7 Special cases
===============

7.1 First wake after standby
----------------------------

In standby the bench reference is off and the macro draws only leakage. At the first wake the
reference and the DAC must start as well as the sink. With IREF and WAKE raised together and the
output held at 2.5 V, the sink current settled to within 1% in the times of the following table,
inside the 5 us of an ordinary wake at both codes. At code 1 the VG buffer charges the mirror
gates, and the hold timer hands VG to the reference branch only 2.4 us to 3.0 us after WAKE
(probe runs of the wake bench at the four corners, commit 0eeb67d), once the reference has
started. This case is recorded outside the sign-off (``make wake-standby``) and is
held by no row.

.. include:: wakestandby.rst

.. image:: wake_standby.png

With mismatch, the wake at code 1 fails the 5 us figure in some samples, because the VG follower's
offset leaves the mirror gates off their final level at the handover, so WAKE must lead CATH by the
10 us that the sequencer gives.

7.2 Reset inside a phase
------------------------

RST_N is the power-on reset. It drives every sequencer output low at once, which opens the
bridge and turns the segments off. The charge already delivered in the interrupted phase stays on
the electrode's capacitance, up to 7.56 nC at code 63 after a whole cathodic phase, and no later
pulse removes it, because the interrupted group never completes and the first pulse after reset
starts a new group at segment 0. The system must discharge the electrode by its own means after such a
reset. The sequencer bench checks the logic of a reset in each phase. The charge left on the
electrode was not simulated on transistors.

7.3 Compliance
--------------

COMP rises while a cascode gate is above VCREF, which happens when the electrode cannot take the
programmed current from VSTIM. COMP also rises for a short time after each WAKE, before the
cathodic phase, while the bridge is open and the clamp lifts SINK, so it flags compliance only
while CATH or ANOD is high. Its rise and fall times are in section 5. COMP is a flag for a
stimulus supply that can be raised and does not change the pulse. Note that COMP follows the loss
of current, not a SINK level. At ff, 0 C, 1.98 V and 4.5 V the sink still carries its whole
current with SINK at 0.15 V, and COMP stays low until the output falls further.

8 Verification and what was not verified
========================================

Every figure of section 5 names its source. The transistor figures come from ngspice with the
SKY130 models, ``ona_core`` extracted (capacitance only) and the other cells as schematics. The
loop figures use the schematics of the sink and op-amps with the extracted wire capacitances,
because the drawn core joins each op-amp to its cascode gate inside the cell, and the loop step
bench gives a second view of the same loops on the extracted core (the overshoot of each cascode
gate after a step of 1% of the segment current into its mirror drain). The model figures
come from the Verilog-A model with parameters from block simulations at the same corner and
sample (Model of DAC and sink). The sequencer is checked by a self-checking Icarus testbench, a
reset test, and the stock OpenROAD flow on sky130hd. The sign-off runs no antenna rules, so
``make antenna`` runs the kit's antenna check in Magic on the drawn core in every CI run.

The following were not verified:

- resistance of the drawn core's wiring, which the capacitance-only extraction does not give; the
  Core layout note estimates the worst shared return at 3.1 uV, about 0.004%;
- layouts of every cell but ``ona_core``;
- noise, which ngspice's transient devices do not produce;
- the charge left on the electrode by a reset inside a phase, on transistors;
- ages, radiation and electrode models other than 6 kOhm with 7 nF.

The rows that are not met are listed in ``signoff/pending`` with their best figures, and the README
prints them with every run.

9 Layout
========

The drawn core, 220 um by 224 um (0.049 mm2) at commit a4ff4cc, is shown below (Core layout). It
places two op-amps on each side of the cascode row and rings the 5 V row with a p+ and an n-well
ring. Every other cell is simulated
from its schematic.

.. image:: ona_core_layout.png
