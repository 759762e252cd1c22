.. ----------------------------------------------------------------------------
.. design_review.rst  Findings of the design reviews and their fixes
.. ----------------------------------------------------------------------------

=============
Design review
=============

1 Findings of the first review
==============================

The plan was read by reviewers who had no part in it, with the requirements and the plan alone.
Each finding below was worked as a concrete case, fixed in the plan before design started, and is
covered by the test or run that the last column names. Bench and row names are those of the
sign-off configuration of the channel.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A make-before-break overlap with the dump switch tied SINK to VDD while MPC and MS1 were
       closed, so 0.5 mA flowed through the electrode at ff_hot for 10 ns at each of four edges
       (4.7 pC a pulse, 0.062 %).
     - serious
     - MD is a clamp from VDD to SINK, conducting only while the bridge is open. The bridge pairs
       switch together with no overlap timing.
     - ``imbalance`` at every corner; ``q_edge_pC`` and the phase windows of the ``channel`` bench
   * - R2
     - A cascode gate limit of 1.10 V at ss, 0 C left the g5v0d10v5 cascode in weak inversion and
       forced a width whose drain capacitance broke the SINK charge budget.
     - serious
     - VREFD held at 0.15 V to 0.2 V, operating gate at or below 1.20 V, op-amp reach 1.40 V,
       VCREF at 1.30 V, SINK capacitance budgeted at 0.5 pF.
     - ``g_max_V`` and the gate margins of the ``cathodic`` bench at ss_cold; ``comp_flags`` of the
       ``channel`` bench at every corner
   * - R3
     - Imbalance held only at code 63, while about 2 pC a pulse of fixed charge is 0.23 % of the
       charge at code 8.
     - moderate
     - Fixed charge budgeted; the channel at lower codes is a recorded make target; the datasheet
       gives the code range.
     - runs that come with the corner work (listed as pending)
   * - R4
     - No corner paired 1.62 V with 5.5 V, the largest supply gap and the weakest level-shifter drive.
     - moderate
     - ss_hot is ss, 1.62 V, 5.5 V, 70 C.
     - every bench at ss_hot; the crossing runs that come with the corner work
   * - R5
     - With VSTIM up before VDD the level-shifter latches settled by mismatch and could close MPC
       and MNA together, charging the electrode to about 4.5 V.
     - moderate
     - The level shifters power up with their switches off while VDD is absent.
     - ``powerup`` bench (``q_pC``) at every corner
   * - R6
     - The wake and standby rows assumed different sleep states, and a wake at code 1 from a
       discharged VG took tens of microseconds.
     - moderate
     - In sleep the DAC, bias, op-amps and clamp are off and VG is held by a switch. The wake bench
       starts from a sleep that follows an active period.
     - ``wake`` at codes 1 and 63; ``standby`` at ff_hot
   * - R7
     - The bridge window budget assumed the same timing error in both phases, but the cathodic pair
       mixes a falling and a rising gate.
     - moderate
     - Window error budgeted per phase at 3 ns with (151.2 + 37.8) uA times the error.
     - ``window_cath_ns`` and ``window_anod_ns`` of the ``channel`` bench
   * - R8
     - Budget arithmetic: shares summed to 0.057 %, clamp current 9.6 uA, MS1 a source follower at
       the cathodic start.
     - minor
     - Tables corrected.
     - none needed beyond the rows above

2 Findings of the second review
===============================

A second reading of the plan against the specification gave four more cases. They were checked
by the shortest run that shows each, as the table states.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With MD's gate at VDD for the whole wake, an electrode that cannot take the current (30 kOhm
       at ss, 0 C, code 63) lets MD catch SINK near 0.5 V and supply the missing current, so the
       cascodes stay in regulation and COMP never rises.
     - serious
     - MDG falls shortly after each phase starts and rises at once when it ends, so MD is off
       during the phases and the bridge overlaps the clamp at both edges.
     - ``compliance`` bench at every corner (rise, fall, false flags)
   * - S2
     - A long sleep lets the held VG leak away, so the next wake at code 1 must recharge it from
       0.1 uA and the cathodic phase starts with almost no current.
     - serious
     - A follower inside ona_sink, on while awake, copies the reference gate onto VG at each
       wake and hands over to the hold switch once the segments regulate.
     - ``wakelong`` bench (one second of sleep) and its row ``wake_long_sleep`` at codes 1 and 63
   * - S3
     - A CODE change during a pulse gives its two phases different currents and leaves charge on
       the electrode.
     - serious
     - CODE is latched in ona_ctrl, transparent while WAKE is low and held while it is high.
     - ``codegap`` bench, which pulls CODE5 low in the gap, and its row ``code_latch``
   * - S4
     - E1 and E2 at 0.5 pF each carry about 3.4 pC a pulse at ss_hot, code 32, so half scale misses
       0.1 % while only code 63 is gated.
     - moderate
     - E1 and E2 wire loads estimated at 50 fF each; lower codes listed as pending until their
       rows run.
     - listed as pending

3 Findings of the review of the channel as built
================================================

Once the channel ran on schematic transistors at every corner, a reviewer with no part in it read
the specification, the architecture, the netlists, benches, sequencer and measured results, and
worked cases by hand. The table gives each case, what was done and the run that covers it. The
figures after a fix come from the sign-off run of commit ab4de2e (``.ci/run`` on a clean clone,
extracted core) unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss_hot the shield held about 3 V in the cathodic phase, and its body current, counted in
       that phase alone, gave most of the 0.0425 % four-pulse imbalance. At code 8 it doubles.
     - serious
     - Shield gate from ona_shg, one gate voltage above VDD, so SHIELD sits near 2 V and no device
       of the sink path holds more than about 2.2 V. Cause confirmed by a DC sweep of SINK at
       ss_hot (0.031 % excess current at 3.6 V before, 0.0003 % after). The four-pulse
       imbalance at ss_hot fell from 0.0425 % to 0.0091 %, and 0.1 % holds at codes 8, 16 and 32 at
       every corner.
     - ``imbalance_stretch`` at every corner; ``imbalance_low`` at codes 8, 16 and 32; the crossing
       at ff, 70 C, 1.62 V, 5.5 V
   * - C2
     - The channel bench took 12 CPU minutes a corner, so CI would pass 30 minutes once the lower
       codes and the model joined.
     - serious
     - Sequencer clock kept in the digital domain, step capped for the plateaus, XSPICE's
       tightened truncation tolerance reset. The KLU solver and a 1 fC charge tolerance later took
       the channel deck from 565 s to 315 s at tt, and the two configurations run side by side,
       so the whole of ``.ci/run`` took 26.6 to 30.8 minutes with the model's 50 samples (clean
       clones of commits 1ff1b26, f1e0a27 and 3cdbe98). One channel run now serves the channel's
       rows and the model comparison, and a truncation factor of 28 takes the channel deck to
       about 220 s at tt, so a clean clone of commit 38be0ee took 28.9 minutes, and one of commit
       d8e3a2d, with KLU in the other transient decks, 28.7 minutes.
     - ``charge_check`` at every corner; CI time in the README
   * - C3
     - A model of static gains cannot see the shield's body current or the edge charge, so its
       3 sigma row could not fail.
     - serious
     - The model takes each segment's gain alone and the four-on ratio as tables over SINK from
       0.5 V to 4.5 V, the SINK charge from the same ramps, and the bridge's phase charges from a
       bridge block run, all at the corner and sample of each run.
     - ``model_channel`` (model less transistors, nominal, every corner), ``imbalance_mismatch``,
       ``model_single`` and the planted fault ``core_unit_width``
   * - C4
     - Capacitance-only extraction cannot show a source return shared between segments.
     - serious
     - Every unit's source and every op-amp's return has its own metal to one join. The layout
       notes estimate what is left.
     - layout notes; the static imbalance row of the ``coremm`` bench on the extracted core
   * - C5
     - 0.5 pC to 0.8 pC of SINK, shield and terminal charge a pulse, 0.05 % to 0.08 % at code 8,
       held the window rows at 4.6 ns to 6.7 ns.
     - moderate
     - Shield and clamp halved in width, and SINK waits near 2 V between phases, close to its
       level in either phase. The anodic window now meets its row, the cathodic one reads 2.8 ns to
       4.1 ns, and the four-pulse imbalance at code 8 is at most 0.075 %.
     - ``window_cathodic`` and ``window_anodic`` (the cathodic row listed as pending);
       ``imbalance_low``
   * - C6
     - A reset inside a phase or RUN falling inside a group of four leaves charge.
     - moderate
     - RUN falling ends stimulation only after the pulse with k = 3, so every group of four
       completes, and RST_N serves power-on only. The datasheet (section 7.2) states that a reset
       inside a phase leaves the charge already delivered on the electrode, up to 7.56 nC.
     - ``sequencer_bench`` (a stop inside a group, RUN rising while stopping, a reset in each
       phase) and ``sequencer_reset``
   * - C7
     - ona_sink's estimated wire capacitors would show as unmatched devices in LVS.
     - moderate
     - Wire loads removed from ona_sink (ona_ota had none). The loop bench, which still needs the
       schematic to break each loop, carries the extracted capacitances instead.
     - LVS of ``signoff/ona_core.toml``; ``ugf`` and ``phase_margin``
   * - C8
     - The code-1 wake at ff_hot took 4.52 us against 5 us, limited by the DAC's settling.
     - moderate
     - Reference path and follower bias on in sleep, VG held on the reference branch in sleep,
       bias outputs dumped instead of stopped, then a hold timer that charges its capacitor with
       the buffer bias and a quarter of the reference current, cascoded buffer loads, short wide
       buffer switches and squared hand-over edges, with the timer's lines drawn clear of IDAC and
       IBN (Design faults, section 5.7). The wake rows read 1.2 us to 2.4 us at every corner and
       code and 2.50 us at ff, 0 C, 1.98 V, 4.5 V, with standby at 61 nA at ff_hot (commit
       0eeb67d).
     - ``wake`` and ``wake_long_sleep`` at codes 1 and 63; ``standby``
   * - C9
     - The charge analysis assumed code 63, so a run at another code reported no good pulses.
     - minor
     - The bench passes its code to the analysis, and the expected charge follows it.
     - pytest cases at two codes; the lower-code rows
