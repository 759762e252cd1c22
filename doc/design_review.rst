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

4 Findings of the review of the built design
============================================

With the whole specification built, three readers with no part in the work checked it from
different sides: the model's and the core mismatch bench's figures recomputed from their own
outputs, the drawn core read with a sign-off run, the kit's antenna check and a hand estimate of
its returns, and every bench, test and script read against the specification's rules, with
one-line mutations of the measurement code. The table gives each case, what was done and the
run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Every synthetic case had anodic segment factors that add up to four, so the four-pulse
       imbalance was zero in all of them, and doubling or negating the reported imbalance or the
       anodic window passed every test.
     - serious
     - Synthetic cases with the current of four segments in the cathodic phase against anodic
       factors that add up to 3.99 (a known +0.25 %), in both orders, and a second anodic current
       that rises 150 ns late (a known -150 ns window). Each of 22 one-line changes of the analysis
       and of the post script's figures (a factor of 2 or a flipped sign) now fails a test, where
       15 had passed.
     - pytest (charge analysis and the channel's post script)
   * - D2
     - The model bench's own measurements had no tests: the full-scale error halved, the bridge
       charge subtracted the wrong way round, the bit currents taken without the zero-code current
       and the segment ratio inverted each passed.
     - serious
     - The full-scale error, the bridge charges, the bit currents less the zero-code current and
       the four-on ratio are functions of their own, tested on synthetic simulator output with
       unequal values in both orders and on missing or garbled input. Each of the four changes
       above fails two tests.
     - pytest (the model bench's measurements)
   * - D3
     - From a checkout whose path holds a capital letter, ngspice lower-cased the d_cosim card's
       path to the compiled sequencer, Icarus could not open it, and ``make channel`` waited with
       no output for over 11 minutes.
     - serious
     - The card names the compiled sequencer by a path that survives lower-casing (through links
       under /tmp where the checkout's path holds a capital), and first includes a marker by the
       same path, so a path that does not resolve stops ngspice at once.
     - pytest runs four clock cycles of the sequencer in a copied checkout under a folder with
       capitals, within 60 s; ``.ci/run`` on a clean clone under such a folder
   * - D4
     - Ideal parts stood in for blocks of the macro in sign-off benches: behavioural switches and
       an ideal 2.0 V clamp around the model, an ideal 0.6 V comparator bias in the core mismatch
       and model core runs, DAC bit lines driven straight from ideal sources, and CODE5 pulled low
       through a 1 Ohm switch with no edge.
     - serious
     - The model's pulse runs carry ona_ctrl, ona_bias, ona_shg, the five level shifters and
       ona_bridge around the model, whose own edge charges are zero there. The comparator itself
       loads the cascode gates and its bias line in the loop, core mismatch and model core runs.
       Every code line reaches the DAC through 1 kOhm, with a 5 ns edge in the code-latch bench.
       The 64-pulse record moved to ``make model-records``. The DAC bench loads the bias outputs
       with the four op-amps, the comparator and the shield level.
     - ``model_single``, ``model_channel``, ``imbalance_mismatch``, ``model_agreement``,
       ``code_latch``, ``dnl``, ``phase_margin``
   * - D5
     - ona_comp was simulated with no estimated wire loads, and the loop bench loaded only D_k,
       G_k and VREFD, leaving the op-amps' inner nodes bare for the phase margin and UGF rows.
     - moderate
     - ona_comp carries 21 estimated wire loads. A loop step bench puts a step of 1 % of the
       segment current into each mirror drain of the extracted core and holds the cascode gate's
       overshoot at 13 % or less, the overshoot of a two-pole loop with 55 degrees of margin.
     - ``comp_rise``, ``comp_fall``, ``comp_false``; ``loop_overshoot`` at codes 1 and 63 at
       every corner
   * - D6
     - Nine met3 tracks of the drawn core exceeded the kit's antenna ratio of 400 (EN0 to EN3 at
       1,326 to 1,379, ENB0 to ENB3 at 3,557 to 3,702, WKB at 2,469), and the sign-off runs no
       antenna rules.
     - serious
     - A diode_pw2nd_05v5 beside each of those gates, in the schematics too, and ``make antenna``,
       run by ``make check``, runs the kit's antenna check in Magic on every drawn cell and fails
       on any violation or on a check that does not finish.
     - ``make antenna`` in ``.ci/run``; LVS of ``signoff/ona_core.toml``
   * - D7
     - The core covered 0.180 mm2 with 4.7 % of it in devices, the op-amps stood above the sink
       row, away from their cascodes (D_k lines of 210 um to 331 um), and the 5 V cascode row had
       no guard ring.
     - moderate
     - Redrawn at 220 um by 224 um (0.049 mm2, 14.3 % in devices, commit a4ff4cc): op-amps 0 and
       1 below the cascode row and 2 and 3 above it, mirrored, with their signal rows facing it;
       the array and the rest of the sink cell, folded into four rows, across a met4 spine; a p+
       ring on the row's own return and an n-well ring on VDD. D_k runs 81 um to 145 um and G_k
       44 um to 97 um in the spine, with 108 fF to 130 fF and 87 fF to 96 fF extracted (Core
       layout). The area meets the target.
     - DRC, LVS, fullscale_core, the area goal and the layout fault of
       ``signoff/ona_core.toml``; ``make antenna``
   * - D8
     - A single pulse lay within 1.2 % to 1.4 % at 3 sigma. The op-amp's 2 um by 2 um input pair
       (offset sigma 7.6 mV, 0.040 % of segment current a millivolt) gave 41 % of the variance and
       the 216 um2 of mirror gate a segment the rest.
     - moderate
     - An input pair of 100 um2 and mirror units of 1176 um2 a segment brought the share to a
       sigma over mean of 0.0015, but each of them alone broke the wake at code 1 (over 25 us
       against 5 us), so the core keeps its earlier sizes. The fix needs VREFD held at the op-amp
       inputs while they switch and a VG hand-over that does not rest on the code-1 reference
       (Design faults, sections 2.9 and 2.11).
     - ``core_share_0`` to ``core_share_3`` at 0.0017, pending with three attempts recorded;
       ``wake``
   * - D9
     - The four-pulse imbalance times the code is 0.57 to 0.59 at every code at tt, so a fixed
       0.69 pC a pulse is the whole imbalance and 0.1 % fails below code 6. A pad on each
       terminal adds to it.
     - moderate
     - Target of 0.4 pC a pulse in the fixed mode and 0.2 pC in the scaled mode, rows at codes 4
       and 8, and the imbalance recorded with 0, 1 and 2 pF on each terminal (Onastim
       architecture, section 5.2).
     - later work: the edge charge and the drawn stimulus path; until then ``imbalance_low`` at
       codes 8, 16 and 32 and the code sweep
   * - D10
     - The core mismatch bench took its SINK levels (3.21 V and 2.15 V) from an earlier run at tt,
       so a design change that moved them left it measuring at stale levels.
     - minor
     - The levels stand in one file, and the code-latch bench prints SINK in its own pulse's
       phases less each level.
     - ``sink_level_cathodic`` and ``sink_level_anodic`` within 50 mV at tt

5 Findings of the review of the plan beyond the specification
=============================================================

The additions to the architecture (the fixed-charge and single-pulse targets, the CPU budget of
CI, the energy and area targets, the whole macro drawn and the scaled stimulus supply) went to one
more reviewer with no part in them, who worked the cases by hand and ran one DC sweep of MPC at
ss, 0 C. The architecture carries each fix. Only E3 is built so far, and the table names the work
that will cover the others.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At ss, 0 C, 4.5 V and VSC = 1.50 V, MPC with its n-well on VSTIM carries 34 nA at a 0.1 V
       drop against 34 uA with its well on its source, and a width that carries code 16 would put
       2 to 4 pF on E2.
     - serious
     - An nfet_g5v0d10v5 switch MNC from VSC to E2, its gate driven to VSTIM, carries levels 0
       and 1, and MPC, unchanged, levels 2 and 3 and the fixed mode.
     - later work: the scaled supply's ``channel_dvs`` bench at code 63 at every corner and at
       codes 8 and 32 at tt
   * - E2
     - A stored level short from the first instant of a phase (level 0, then CODE raised from 8 to
       63) loses 95 to 155 pC, 1.3 % to 2.1 % of the pulse, before COMP and a raise can act.
     - serious
     - A change of the latched code sets level 3 at the next wake, and LOWER steps down only when
       a second comparator found headroom to spare at the end of the last cathodic phase.
     - later work: the deck of the cases of a change (code step from 8 to 63, LOWER with and
       without headroom)
   * - E3
     - The scaled mode's channel runs on top of the present ones would take 208 CPU minutes or
       more before the converter's edges, the drawn cells and the macro's checks, against 180.
     - serious
     - ``.ci/run`` prints its own CPU minutes as its last line. Step caps on the short benches, the
       DAC's codes in one DC sweep and the 64-pulse record moved out of the model bench brought
       the whole of ``.ci/run`` to 123.8 CPU minutes and 19.1 minutes on 8 cores (clean clone of
       commit 04bb1cd), with the model inside the transistor bridge and every corner, code and
       sample kept, within 150 of the 180 CPU minutes. The scaled mode runs at code 63 at four
       corners and at codes 8 and 32 at tt, with its cases of a change in one deck.
     - the CPU line of ``.ci/run``; the README; later work for the scaled mode's runs
   * - E4
     - The terminals' swing of about VSTIM less VDD on some 60 fF each gives 0.35 to 0.43 pC a
       pulse, so precharging SINK alone cannot reach 0.2 pC in the fixed mode.
     - moderate
     - 0.4 pC in the fixed mode and 0.2 pC in the scaled mode, where E1 and E2 swing about 0.3 V
       at level 0, and the assembly's capacitance on E1, E2 and SINK in the channel decks.
     - later work: the edge charge with the drawn stimulus path, and the assembled macro
   * - E5
     - The clamp draws 42 pC times the code a pulse from VSTIM, which the converter does not
       scale, so the saving at code 32 would be 17 % against 25 %.
     - moderate
     - The clamp takes its drain from VSC at levels 1 and 2, a converter efficiency of 70 %, and
       targets of 25 % at code 32 and 40 % at code 16 with the clamp counted.
     - later work: the energy rows of the scaled supply at tt
