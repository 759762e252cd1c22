.. ----------------------------------------------------------------------------
.. failures.rst  Design failures met while building the channel
.. ----------------------------------------------------------------------------

=============
Design faults
=============

Each entry gives the failure as it was seen in simulation, its cause and the fix that the design
now carries. Figures of a failing state were read from development runs of the schematic netlists
at the corner named, on cells as they stood before the fix; those states and their scratch decks
were not committed. Figures of the fixed design come from the sign-off run of commit ef942f0
(``signoff run signoff/onastim.toml`` in ``.ci/run`` on a clean clone) unless the entry names
another run.

1 DAC
=====

1.1 Code 1 gave 0.17 uA
-----------------------
The first DAC drew each bit as a single device of 2, 4 ... 64 um width. Into 0.55 V at tt the
code 1 current was 0.17 uA against 0.1 uA, because the narrow 2 um device fell in a different
width bin of the kit's model than the wide ones. Every bit is now built of 2 um fingers (nf equal
to the weight), so all units share one model bin. Code 1 then gave 0.1004 uA at tt.

1.2 Code 0 leaked 0.1 uA at ff_hot
----------------------------------
The bit switches were minimum-length PMOS devices. At ff, 70 C their off leakage into the
reference branch was 0.1 uA, a whole LSB. The switches are now 1 um long, and code 0 gives
picoamperes at every corner.

2 Sink and op-amp
=================

2.1 Held VG sagged in sleep
---------------------------
With the hold switch open, the segment drains fell to 0 V in sleep and pulled the isolated
mirror gates down by 40 mV to 65 mV through their overlap capacitance. When the switch closed at
wake, the reference branch fought the recovery and code 1 took 5.6 us to settle in a bench with
ideal enable lines. The reference unit now keeps its own diode loop on the IDAC node, and the hold
switch closes about 1.5 us after WAKE, once the segments regulate again.

2.2 Op-amp tail starved at ss, 0 C
----------------------------------
With a pfet_01v8 input pair and its inputs near 0.17 V, the tail node sat at 86 mV at ss, 0 C,
1.62 V, and the tail source left saturation. The input pair is now pfet_01v8_lvt.

2.4 Shield body current at low VDD and high VSTIM
-------------------------------------------------
At ss_hot the single-pulse imbalance read 0.037 % to 0.047 %, three to five times that of the
other corners, and the stretch row missed at 0.042 %. A DC sweep of SINK with four segments on
(schematic sink and op-amps, ss_hot) showed the cause: with the shield gate on WK, SHIELD sat at
0.67 V and the sink current rose by 0.0009 % at SINK = 3.0 V, 0.031 % at 3.6 V and 0.17 % at
4.0 V, all of it impact-ionization body current of MSH, counted in the cathodic phase alone. With
the gate at VDD + 0.9 V the rise at 3.6 V was 0.0003 %. The shield gate now comes from ona_shg
(Architecture changes, section 5). In development runs of the channel bench (schematic netlists,
commit de69bb7) the four-pulse imbalance at ss_hot fell to 0.011 % and the single-pulse figures to
0.009 % to 0.015 %.

2.5 Cathodic droop once the shield gate was raised
--------------------------------------------------
With SHIELD near 1.8 V and the old clamp from VDD, SHIELD fell to about 0.6 V between phases and
jumped back at each cathodic start. The jump kicked the cascode gates, and the cathodic current
at ss_cold rose by 0.166 % from 1 us into the phase to its end (0.139 % at ss_hot), against the
0.1 % droop limit. The clamp now holds SINK near 2 V between phases (Architecture changes,
section 6), and the droop figure at ss_cold fell to 0.009 % (schematic) and 0.011 % (extracted
core, commit 38caaf2).

2.6 Clamp above the anodic SINK at low codes
--------------------------------------------
With the clamp raised to about 2 V and its gate fixed, the clamp still conducted during the first
50 ns to 100 ns of each anodic phase and, through its floating supply switch, for longer, because
the anodic SINK at code 8 sits near 1.5 V. The channel at ss_hot, code 8, read 0.214 % with an
anodic charge-equivalent window of -331 ns (1.6 pC a pulse). MD's gate is now held at VSS for the
whole of each phase and released as the phase ends.

2.7 Sleep hold drawn on top of a bias device
--------------------------------------------
The sleep hold MH2 was first placed in the sink schematic at the same coordinates as MBC, the
reference-cascode bias diode. xschem joined the pins that coincided, the netlist lost MBC, and
the node NX under it was left with one device. LVS of the drawn core caught it (63 nfet_01v8 in
the layout against 62 in the schematic). MH2 now stands apart, and every edited cell was checked
by script for two devices, or two differently named labels, at one position.

2.8 VREFD spread wider than its window
--------------------------------------
At the crossings of the ranges (Crossings of the ranges, section 2) VREFD read 0.1394 V at ff,
0 C, 1.98 V, 4.5 V and 0.1937 V at ss, 70 C, 1.62 V. The 54 mV between them is wider than the
50 mV window, so no shift of the level could hold both. VREFD is the drain voltage NX of MBB in
triode plus the difference of the gate-source voltages of MBC and MRC, which run at one density.
MBB was 0.42 um wide, and at that width the kit's ss and ff corners move the effective width and
the threshold far more than those of MBC, so NX moved by 26 mV to 29 mV from ss to ff at a fixed
temperature. The rest of the spread is temperature. NX scales with the overdrive of the stack,
which grows as the mobility falls, and no sizing of devices of one threshold flavour cancels it.
These figures come from operating points of the reference branch alone (MR, MRC, MBC and MBB fed
with 1 uA and 6.27 uA) at tt, 27 C and at ss and ff at 0 C and 70 C.

MBB is now 2 um wide and 10.75 um long. MBQ, its copy in the gate-buffer bias, follows it, so
the buffer's bias stays at 1 uA at every corner. MRC is 40 um wide in four fingers and 1 um long,
at the W/L it had before, which takes about 3 mV off the rise from 0 C to 70 C. VREFD now moves
by 6 mV to 8 mV from ss to ff and by about 27 mV from 0 C to 70 C. At code 63 every finger of the
mirror units and of MR keeps Vds - Vdsat of at least 59 mV at ss_cold and 54 mV at ff, 0 C,
1.98 V, 4.5 V (65 mV and 35 mV before, operating points of the branch alone). The drawn core is
21 um wider (398.1 um by 404.4 um).

Two other fixes met the window in the same operating points and were not taken. A 0.15 um to
0.179 um long MRC cancelled the process term only inside the shortest length bin of the kit's
model, with a spread of 32 mV at 0.179 um and 62 mV at 0.181 um. An nfet_01v8_lvt MRC narrowed
the spread to 20 mV to 23 mV, but it would set VREFD by the difference of two threshold implants,
whose corners the kit moves together.

The following table gives VREFD at code 63 from the cathodic bench, with ``ona_core`` extracted
and the other cells from their schematics. The figures before the fix come from the sign-off run
of commit 3cdbe98 and from Crossings of the ranges (commit ab4de2e). Those after it come from
``signoff sim signoff/onastim.toml cathodic`` at the four corners and ``signoff sim
crossings/crossings.toml cathodic`` at the six crossings, at commit c04ac0e.

=================  ==========  =========
Corner             Before (V)  After (V)
=================  ==========  =========
tt                 0.1622      0.1716
ss_cold            0.1688      0.1643
ss_hot             0.1937      0.1919
ff_hot             0.1613      0.1850
x_ss_cold_5v5      0.1688      0.1643
x_ff_hot_1v62_4v5  0.1611      0.1848
x_ff_hot_1v62_5v5  0.1611      0.1848
x_ff_cold_1v98     0.1394      0.1582
x_ff_hot_rc_high   0.1613      0.1850
x_ss_hot_rc_low    0.1937      0.1919
=================  ==========  =========

The other rows of the cathodic bench, the wake row and the standby row still hold at the corners
run (cathodic at all four, wake at all four, standby at tt and ff_hot). The first wake after
standby at code 1 (entry 5.6, Datasheet section 7.1) became slower at tt, from 15.3 us to 16.6 us
in schematic runs. With MRC as before it read 16.7 us and with MBQ as before 16.5 us, so the wider
MBB accounts for it. The IDAC node first rises with the wake kick on VREFD, and with the wider MBB
it rose less (0.20 V against 0.26 V 2 us after WAKE). Extracted runs at ss_cold, ss_hot and
ff_hot stay within 0.25 us of the figures in Datasheet section 7.1, and tt reads 17.1 us there.

2.9 Single pulses within 1.2% to 1.4% at 3 sigma (open)
-------------------------------------------------------
With 36 um2 mirror units and a 2 um by 2 um input pair, the core mismatch bench read a segment
share sigma over mean of 0.0038 to 0.0045. An op-amp alone in its loop (cascode and 37.8 uA load,
40 fixed seeds at tt) showed that the pair was not the only source of offset. At 100 um2 in the
pair its sigma was still 5.4 mV, of which the output mirror MP1 and MP2 gave about 3 mV and their
cascodes MPC1 and MPC2 about 2 mV, since MP1 and MP2 run close to the linear region and a
cascode's threshold sets their drain voltage. A 10 um by 10 um pair also took the loop's
unity-gain frequency down to 0.63 MHz at ss_cold, and 5 um by 5 um and 16 um by 4 um output
devices cost 10 degrees of margin. The pair is now 20 um by 5 um (W/L of 4 for its gm), MN1 and
MN2 are 15 um by 10 um, MP1 and MP2 3 um by 3 um, MPC1 and MPC2 4 um by 1 um, and the mirror units
and MR are 28 um by 7 um in four fingers (1176 um2 a segment). Three attempts were recorded with
``signoff sim signoff/onastim.toml coremm --samples 50`` at tt: units of 24 um by 6 um with a
10 um by 10 um pair gave 0.0019 to 0.0022 (offset sigma 4.55 mV), the same units with the final
op-amp 0.0015 to 0.0017, and 28 um by 7 um units 0.0011 to 0.0017. At commit 3900db4 the shares
read 0.0013 to 0.0015 with an offset sigma of 2.41 mV, and the loop keeps 63.7 degrees or more.
Every one of these sizes broke the wake at code 1 (entry 2.11), so the core keeps its 36 um2 units
and its 2 um by 2 um pair (commit 04bb1cd), and the share rows stay on the pending list.

2.10 Folded sources delayed the wake
------------------------------------
With MN1 and MN2 at 30 um by 20 um (600 um2 each) the op-amp bias node NB, charged by the 1 uA
input, carried about 10 pF, and the code-63 wake took 5.0 us to 6.9 us. At 15 um by 10 um it took
3.2 us at tt. These sizes went with the larger input pair and were not kept (entry 2.11).

2.11 Input pair kicks VREFD at wake (open)
------------------------------------------
With 100 um2 input pairs the code-1 wake does not settle within 25 us at any corner (wake bench,
commit 3900db4), against 1.9 us to 2.1 us before. When the op-amps turn on, D_k and their tails
jump and the pairs' gate capacitance kicks VREFD to 0.9 V. MRC turns off, IDAC and the copied VG
rise by about 0.1 V, the segments overshoot to 16 uA to 20 uA, and after the hold switch closes VG
is about 20 mV high and relaxes through the code-1 reference with a time constant of about 8 us.
The same mechanism was met at a smaller scale in entry 2.3. None of the following brought the
code-1 wake under 5 us at tt: 4 pF from VREFD to VSS (18 us), a delay capacitor of 2 pF or 4 pF
with the final units (13.7 us and 9.6 us), 100 um2 mirror units (20 us), 36 um2 mirror units (13.5 us) and a 25 um2
pair (11 us). With 36 um2 mirror units, the original pair and the larger output devices and
folded sources settle in 2.5 us. The 1176 um2 segments alone also break the row: with the
original pair the code-1 wake takes 19.1 us at tt and 16.3 us at ss_hot, because VG carries 5.4
times the gate capacitance and relaxes through the 0.1 uA reference. The channel at tt
(commit 115721f) reads an anodic window of -6.1 ns, an imbalance of 0.0166% and a model agreement
of -0.0075 pp, against -0.6 ns, 0.0095% and a met row before. Three op-amps turn off in the
interphase gap, and the same kick on VREFD is the likely cause, which no run has isolated yet. The
fix needs VREFD held at the op-amp inputs while they switch, for example by a follower or a
switch that joins the pairs to VREFD once their tails have settled, and a hand-over of VG that
does not rest on the code-1 reference current. Until that change is made and drawn, the core keeps
its earlier sizes (commit 04bb1cd), with which the wake rows read as before.

2.12 Enable lines over the antenna ratio
----------------------------------------
On the layout of commit 3686396 the kit's antenna check in Magic reported nine met3 tracks over
the ratio of 400: EN0 to EN3 (1,600 to 1,660), ENB0 to ENB3 (4,300 to 4,450) and WKB (2,470),
each a long track on gates 0.42 um wide. A diode_pw2nd_05v5 of 1.5 um by 1.5 um now sits in the
row of each of these gates, in the schematics as well, and ``make antenna`` reports no violation
(commit 04bb1cd).

2.13 Antenna diodes on the hold timer's lines stopped the code-latch bench
--------------------------------------------------------------------------
Folding the sink row in two brought the core to 0.139 mm2 but moved the hold and follower
switches away from the inverters that drive WKDB and WKDD, so those two lines needed antenna
diodes too. With those diodes the code-latch bench stopped on a step of 1e-19 s at tt, 0.51 us
after WAKE rose, where the hold timer hands VG over (``signoff run`` on a clean clone of commit
0213a92). Commenting the two diodes out of the extracted netlist let the same deck run, and a
10 ns WAKE edge, a 1 us step cap, a tighter charge tolerance or a truncation factor of 28 did not.
The sink row is unfolded again, which needs no diode on WKDB or WKDD, and the core is 462.6 um
by 392.6 um (0.182 mm2). The same bench then stopped where WAKE falls at ss_hot, with the electrode
floating behind the open bridge, until its charge tolerance went from 1 fC to 10 fC, which moves
its figure by 0.0001 percentage points (commit 04bb1cd).

2.14 Small gates in tall rows over the antenna ratio
----------------------------------------------------
The first cut of the present floorplan (0.083 mm2) failed the antenna check at six gates. MPO2 of
each op-amp, a gate 0.42 um by 0.15 um at the end of the signal row, which also held the 22 um by
22 um capacitor, reached its channel on a met2 riser of about 36 um, a ratio of 412 against 400.
MND, whose WKB track crossed the 31 um of unit returns to reach its line in the spine, read 2,257
on met3, and MH on WKDD 786. The capacitor moved to the bias row and every enable switch with the
two diodes to the spine end of the low signal row. In the spine the unit returns no longer stand
between the right column and its lines, and MND and the timer's drivers start the timer row, so WKB, WKDB and WKDD reach their gates on tracks of a few microns and need no diode
of their own. ``make antenna`` then reported no violation (commits 90aff2f to a4ff4cc).

3 Control and level shifters
============================

3.1 Control leaked 618 nA in sleep at ff_hot
--------------------------------------------
Minimum-length pfet_01v8 devices leak about 32 nA per micron when off at 1.98 V, ff, 70 C. Every
PMOS of ona_ctrl is now 0.25 um long or longer, and the cell draws 0.32 nA in sleep at ff_hot.

3.2 Level-shifter window error of 1.2 ns
----------------------------------------
The latch node rose slowly through a weak PMOS pull-up, so the rising and falling delays
differed by 1.2 ns. Stronger pull-ups (W = 1 um, L = 0.5 um) and a deliberately slower second
input inverter bring the difference under 0.35 ns at every corner.

2.3 Hold switch closed onto the op-amps' kick
---------------------------------------------
When the op-amp inputs turned on at wake they kicked VREFD up to 0.55 V to 0.66 V, and the
reference gate rose by up to 0.45 V for about 0.7 us. The hold switch closed 0.5 us after WAKE
and passed that charge onto VG, so the code-1 current at ff_hot started 2% high and relaxed with
a time constant of about 2 us (3.2 us to settle). The delay capacitor of the hold switch's gate
was doubled, so the switch now closes after the kick has died away.

4 Benches
=========

4.1 Trapezoidal ringing on the electrode nodes
----------------------------------------------
In the wake bench the code-1 sink current alternated between 1.90 uA and 2.87 uA from one time
point to the next for tens of microseconds after WAKE, so single points left the 1% band until
the end of the run and the settling time read 25 us. E1 is held through 100 Ohm with only tens of
femtofarads on it, and the trapezoidal rule barely damps such a node. Every bench now runs with
Gear integration (the configuration's spice options). In a development run at tt the circuit of
that time then settled in 0.5 us at code 1.

4.2 Electrode with no operating point
-------------------------------------
The 7 nF electrode capacitor had no DC path, so the operating point left an arbitrary voltage on
it. In the cathodic bench at ss_cold that voltage pulled SINK down to 0.31 V, the cascodes left
saturation and the gate rose to 1.14 V. A 10 GOhm resistor across the capacitor and another from
E1 to VSS now fix the starting state. Their current is below 0.5 nA.

4.3 One segment carried more than a quarter of four
---------------------------------------------------
The four-pulse imbalance of the first channel runs was -0.099% at tt and +0.30% at ff_hot, and
the code-gap bench gave the same figure for a single pulse, so the error was a gain difference
between one conducting segment and four, which rotation cannot cancel. The cause was impact
ionization in the g5v0d10v5 cascodes. With their drains on SINK, any drain above about 3 V added
body current to the sink current (0.02% at 3.0 V, 0.12% at 3.4 V and 0.5% at 3.8 V in a DC sweep
at tt), and SINK sits higher in one phase than in the other. A longer cascode made it worse.
A shield device (MSH, nfet_g5v0d10v5 with its gate on WK) now stands between SINK and the four
cascode drains, which stay near 0.6 V to 1.0 V whatever SINK does. The single-pulse figure fell to
0.010% at tt and 0.040% at ss_hot.

4.4 Cathodic current still settling 1 us into the phase
-------------------------------------------------------
At ss_cold the cathodic current rose by 0.24% from 1 us after the phase start to its end. SINK
steps by about 2.3 V at the start, which kicked D_k up by 66 mV through the cascodes, and the
kick coupled into VG, which took about 0.3 us to recover. With the shield the cascode drains no
longer step, and the droop figure is 0.021% at ss_cold.

4.5 Compliance bench too mild at ff, 0 C
----------------------------------------
At the crossing ff, 0 C, 1.98 V, 4.5 V (Crossings of the ranges) COMP never rose, so the
compliance rows had no figure. A development run of the compliance bench there (commit of this
change) showed why: with E1 pulled to 0.2 V through 100 Ohm, SINK sat at 0.151 V and the sink
still carried 150.38 uA against 150.40 uA before, with the cascode gates at 1.22 V, below VCREF.
The output had not lost its compliance, and COMP rightly stayed low. The bench now takes E1's low
level as a parameter, and three rows of the project's own pull it to 0 V at ff_hot with 0 C and
4.5 V. There COMP rises in 0.28 us and falls in 0.41 us.

4.6 Code latch flipped by long steps after a long sleep
-------------------------------------------------------
The long-sleep bench capped its step at 1 ms for the second of sleep, and after WAKE ngspice took
steps of 0.3 us to 0.5 us. With the hold timer of Architecture changes, section 11, one such step
came back with every bit of the code latch in ona_ctrl set (ss_cold, ff_hot) or cleared (tt),
while VDD, WK and WKB stayed still, so the sink settled to 150 uA or 0.14 uA at code 1. The bench
now carries a tick source from WAKE on whose corners, 50 ns to 150 ns apart, hold the step near
the wake as the wake bench's 20 ns cap does. The latch then holds at every corner, and the
long-sleep runs take about a minute each with KLU (commit d8e3a2d).

4.7 Sequencer model lost in a checkout with capitals
----------------------------------------------------
ngspice lowers the case of the d_cosim card's argument string. From a checkout under a folder with
a capital letter the absolute path of the compiled sequencer then no longer existed, Icarus could
not open it, the co-simulated sequencer came up with no ports, and ngspice waited with no output
until the run's time-out. The card now names the model by its absolute path only where that path
holds no capital, and otherwise through links in a folder under /tmp named by a hash of the
checkout's path. A first cut named it by its path from a sign-off run folder, six levels below the
root, which the sign-off's deck check and the deeper folders of the planted faults could not reach
(``.ci/run`` on a clean clone of commit 0213a92 under a folder with a capital). The card's first
line includes a marker file by the same path, so a path that does not resolve stops ngspice at
once on a missing include, and the card is rewritten whenever the checkout moves. Tests build the
card in a copied checkout under a folder with capitals, run four clock cycles of the sequencer
there from two folders within a 60 s time-out, and check that ngspice stops at once once the links
are gone.

4.8 Charge tests blind to the sign of the imbalance
---------------------------------------------------
In every synthetic case of the charge tests the anodic segment factors added up to four, so the
four-pulse imbalance and every anodic window were exactly zero. Of 22 one-line changes to the
charge analysis and to the post script's printed figures (a factor of 2 or a flipped sign on the
four-pulse and single-pulse imbalance, the net charge, both windows and the edge charges) 15
passed every test. Cases with the current of four segments in the cathodic phase against anodic
factors that add up to 3.99, in both orders, and a case whose second anodic current rises 150 ns
after ANOD now catch all 22.

4.9 Ideal drivers on the code lines and the comparator's bias
-------------------------------------------------------------
The DAC and loop benches drove the DAC's bit lines straight from ideal sources, the code-latch
bench pulled CODE5 low through a 1 Ohm switch with no edge, and the loop and core mismatch
benches held the comparator's bias output at an ideal 0.6 V. Every code line now reaches its block
through 1 kOhm, with a 5 ns edge where it moves, and the comparator itself takes its bias and
loads the cascode gates. The code-latch figure moved from 0.00855% to 0.00856% at tt (with the
comparator's wire loads of entry 4.10), the DAC's 30 samples gave the same DNL of 0.432 LSB and
INL of 0.242 LSB at their worst, and the core shares kept their four digits. The DAC bench parked
the op-amp, comparator and shield-gate bias outputs of ``ona_bias`` on ideal sources a while
longer, because the real loads made each sample's 64 operating points three times as costly.
Once the bench walked the codes in one DC sweep, the four op-amps, the comparator and the shield
level took their place, with the same DNL and INL to six digits in three samples at tt and
about 40 s a sample (``signoff sim`` of the DAC bench at tt, commit 7102ff1).

4.10 Comparator simulated without wire loads
--------------------------------------------
``ona_comp`` (32 transistors) had no estimated wire loads. It now carries 20 fF on each cascode
gate input, on VCREF and on its bias line, 10 fF on the wired OR and the output, and 3 fF on each
inner node. At tt COMP rises 0.776 us after the output loses its headroom (0.755 us before) and
falls after 0.291 us (0.261 us), and the phase margin at code 1 reads 77.9 degrees (77.6
degrees) with a unity-gain frequency of 1.30 MHz (1.33 MHz), because the comparator now loads
each cascode gate in the loop bench.

4.11 Core mismatch levels typed in once
---------------------------------------
The core mismatch bench takes its shares at SINK levels (3.21 V and 2.15 V) copied from an
earlier run, so a change that moved them would have left it measuring at stale levels. The levels
now sit in one file that the code-latch bench reads as well, and its own pulse at code 63 prints
SINK 25 us into the cathodic phase and 100 us into the anodic phase less each level. Two rows
hold the difference within 50 mV at tt. It reads 3.2113 V and 2.1470 V, 1.3 mV and -3.0 mV
from the levels.

4.12 Step figures printed from a failed transient
-------------------------------------------------
The first cut of the loop step bench held its figures in vectors made by ``vector(4)``, which
ngspice fills with 0, 1, 2 and 3. When a development run on a deck copied without the
configuration's initialisation stopped in the kit's parameter check, every measure failed, the
vectors kept their first contents, and the bench printed those indices as step sizes and
overshoots. The figures now start at -1, each segment's measures have names of their own, and
nothing is printed unless all four loops give a valid figure.

The figures in entries 4.9 to 4.11 come from ``signoff sim signoff/onastim.toml BENCH --corner tt``
with ``ona_core`` extracted, those before each fix from commit d4ed52c and those after from commit
783f0ac.

4.13 Ideal parts around the model in its sign-off runs
------------------------------------------------------
The model's pulse runs placed the Verilog-A model behind behavioural switches and an ideal 2.0 V
clamp and added the bridge's edge charges from a one-pulse block run, the model's core and DAC
runs biased the comparator line IBC from an ideal 0.6 V source, and the DAC run drove the bit
lines straight from ideal sources (Design review, D4). The pulse runs now carry ona_ctrl,
ona_bias, ona_shg, the five level shifters and ona_bridge around the model, so the edge charges
are simulated and the model's own edge-charge parameters stay at zero there. The core and DAC runs
load IBC with ona_comp, and the bit lines reach the DAC through 1 kOhm. At tt the model's
four-pulse imbalance moved from 0.00944 % to 0.00961 % (0.00949 % on transistors). Over 50
samples the mean less and plus 3 sigma spanned 0.00725 % to 0.01155 % before and 0.00739 % to
0.01179 % after (``signoff sim`` of the model bench at tt, commits d4ed52c and b7b98d9).

4.14 Device bypass lost the bridge's edge charge
------------------------------------------------
With ngspice's device bypass (``bypass=1``) the channel deck at tt took a fifth less time, but its
four-pulse imbalance went from 0.0095 % to -0.0097 %, the cathodic window from 3.3 ns to 1.2 ns,
the anodic window from -0.6 ns to 5.1 ns and the charge check from 0.0001 % to 0.0011 %. The DAC
run's operating points gave 4 mA at code 1. Bypass keeps a device's last evaluation while its
terminal voltages move less than the tolerances, which drops the small charges of the logic and
bridge edges. No deck uses it.

4.15 Sharp model switching stopped the pulse runs at a level shifter
--------------------------------------------------------------------
With the transistor bridge around the model and the model's logic step 0.05 V wide, the segment
enables switched the model's current in a third of a nanosecond. At ff_hot, with the channel
deck's truncation factor of 28, the pulse run stopped on too small a step at the MS1 gate (node
gs1) at 75.5 us, where three segments turn off in the interphase gap, and at tt a charge tolerance
of 1 fC stopped it the same way as WAKE fell. The step is now 0.1 V wide, which leaves every level
within 1e-7 of 0 or 1 at the rails, and the pulse runs pass at the four corners and in the 50
samples at tt with a charge tolerance of 0.1 fC and the truncation factor of 28. The channel
deck's 1 fC still stopped 21 of the 50 samples at a wake.

4.16 Wake and compliance figures moved with a longer step
---------------------------------------------------------
A 50 ns step cap in place of the 20 ns print step halved the points of the wake and compliance
benches, but at ff, 0 C, 1.98 V, 4.5 V the wake at code 1 then settled in 2.82 us against
2.50 us, and COMP rose 13 ns sooner at ff_hot. Both benches keep 20 ns. The cathodic bench takes
a 50 ns cap, with the same current and the droop within 0.0005 percentage points at tt and
ss_cold.

5 Wake after a long sleep
=========================

5.1 VG lost in one second of sleep
----------------------------------
After one second of sleep the code-1 sink current took 12.9 us to 19.5 us to settle, because VG,
held only on the mirror gates, leaked away and the 0.1 uA of the DAC had to recharge about 8 pF.
A follower now copies the reference gate onto VG at each wake.

5.2 Follower offset and hand-over kicks
---------------------------------------
Left connected, the follower's offset of about 4 mV at code 63 set the current to 145 uA. Cutting
its tail or letting it fade out at the hand-over kicked VG by 5 mV to 7 mV through the input pair's
gate charge. The follower now stays on while awake, drives VG through a switch that opens before
the hold switch closes, and its loads run at the current density of a mirror unit at code 1, so
its offset there is within 0.05 mV. A slow, ramp-driven hold switch took 7 us at ss_hot to remove
the code-63 offset, so the ramp is squared by two skewed inverters.

5.3 DAC settling after a long sleep
-----------------------------------
At ss_hot, code 1, the reference current itself was still 105 nA against 98.4 nA final 1.7 us
after wake, so no VG scheme can settle faster than the DAC. The slowest code-1 wake is 4.5 us at
ff_hot, inside the 5 us limit but above the 3 us design target.

5.4 Wake kicks on the reference line
------------------------------------
After the first wake fixes the code-1 wake at ff_hot still took 4.8 us. The IREF gate line, which
the DAC units share with the bias mirrors, fell by 30 mV at WAKE and took about 3 us to recover,
because the gated bias outputs had stopped in sleep, their 8 um mirror devices had fallen into
triode, and their channel charge returned onto the line when they restarted. The DAC cascode bias
VBPC restarted from 1.2 V at the same time, and the DAC units' own nodes dumped their charge into
the IDAC node as their switches closed. The bias outputs now run into VSS in sleep, VBPC and the
DAC stay on, and the follower is four times faster (Architecture changes, sections 7 and 8).

5.5 Wake on the extracted core
------------------------------
The drawn core adds about 0.2 pF to each mirror drain and cascode gate and 0.27 pF to VG. With
it, a development run of the old circuit read 5.06 us at ss_cold, code 1, over the 5 us limit, and
the one-second sleep of the long-sleep bench left the code-1 current 5.7 us from settling at
ff_hot. The sleep hold MH2 keeps VG on the reference branch through any sleep. The wake row now
reads 1.60 us to 4.54 us and the long-sleep row 1.79 us to 5.43 us; the long-sleep case at ss_hot,
code 1, stays over its 5 us limit and is listed as pending. Three variants were run: the fast
follower alone (5.73 us at ff_hot), with the sleep hold (5.43 us at ss_hot) and with a dummy
switch against the hand-over charge as well (5.71 us at ff_hot, and the wake row itself 5.80 us
at ss_cold).

5.6 First wake after standby at low codes
-----------------------------------------
With the bench reference and WAKE raised together after standby, code 63 settled within 1% in
3.82 us to 4.62 us, but code 1 took 9.67 us (ss_cold) to 19.4 us (ff_hot) (``make wake-standby``,
commit a78a733, Datasheet section 7.1). In standby the reference branch and VG are discharged,
and at code 1 only the DAC's 0.1 uA recharged the mirror gates. With the hold timer of entry 5.7
the VG buffer charges them and hands VG over about 3 us after WAKE at code 1, and the first wake
after standby settles in 4.13 us to 4.62 us at code 1 and 3.50 us to 4.12 us at code 63
(``make wake-standby``, commit e6d17a3), inside the 5 us of the wake row.

5.7 Hand-over out of step with the wake kicks
---------------------------------------------
The wake target of 2.5 us (Onastim architecture, section 5.4) was missed at ss_cold (4.37 us)
and ss_hot (4.55 us), the long-sleep row read 5.43 us at ss_hot, code 1, and the code-1 wake at
ff, 0 C, 1.98 V, 4.5 V took 6.07 us. Probe runs of the wake bench on the extracted core showed
four causes. The hold timer's ramp closed MH 1.2 us after WAKE at ff, 0 C and 3.7 us after it at
ss_cold, too early for the code-1 kicks on the IDAC node in the first case and too late for the
buffer's offset of 4.5 mV at code 63 in the second. MSW and MSW2 (0.42 um by 0.5 um) left about
50 kOhm between the buffer and VG at ss_cold, so the segments' own turn-on kicked VG by 37 mV and
it relaxed with 0.4 us. The hold switch's gate line ran 38 um beside the IDAC riser and the IBN
track (3.4 fF and 19 fF in the extraction), so its edge left VG 0.6 mV high at code 1, where the
reference branch needs about 1.6 us to pull it back. A slow first inverter opened MSW over 0.3 us
while the IDAC node was still moving.

The timer, buffer loads, switch sizes and the drawn tracks changed as given in Architecture
changes, section 11. Two variants were dropped on the way. A regenerative pull-up on the ramp
snapped the hand-over sharply but let the simulator flip the code latch in ona_ctrl at ss_cold.
A dummy switch on the IDAC node against MH's charge helped on the netlist but, once drawn, took
the code-1 wake to 3.3 us to 4.0 us. Inverters of 0.15 um length in the timer raised standby at
ff_hot from 61 nA to 111 nA, so they are 0.5 um long.

The table below gives the wake rows (``t_settle_us``, code 1 / code 63) before and after, from
``signoff sim signoff/onastim.toml wake`` and ``wakelong`` at each corner, ``ona_core`` extracted.
The figures before come from the sign-off run of commit 3cdbe98, those after from commit 0eeb67d.
The crossing ff, 0 C, 1.98 V, 4.5 V was run as ff_hot with ``--at temp=0 --at vdd=1.98 --at
vstim=4.5``.

==============  ===========  ===========  ===========  ===========
Corner          Wake before  Wake after   Long before  Long after
==============  ===========  ===========  ===========  ===========
tt              2.30 / 2.53  1.91 / 1.34  3.90 / 2.55  2.41 / 1.31
ss_cold         3.93 / 4.37  2.01 / 1.71  4.63 / 4.26  1.96 / 1.67
ss_hot          4.19 / 4.55  2.10 / 1.54  5.43 / 4.46  2.09 / 1.51
ff_hot          2.88 / 1.60  1.90 / 1.24  4.36 / 1.79  1.90 / 1.24
ff, 0 C, 1.98   6.07 / 1.49  2.50 / 1.24
==============  ===========  ===========  ===========  ===========

Standby at ff_hot reads 60.9 nA and the active overhead of the channel at tt 57.7 uA (55.3 uA
before), from the same commit.

6 Model
=======

Each entry below was seen in development runs of the model bench at tt (commit of this change),
with the model in the bridge block run.

6.1 Edge charge from the slope of the phase line
------------------------------------------------
The first model gave each phase edge its charge as the magnitude of the time derivative of a smooth
step of the phase line. The transistor bridge run stopped at the first cathodic edge with a time
step of 1e-18 s on the model's implicit derivative node, because the magnitude bends sharply where
the derivative crosses zero. The charge now comes from the phase level less a copy delayed
through an internal RC node (50 ns), on rising edges only, so it is delivered while the bridge
conducts and needs no derivative of a derivative.

6.2 SINK capacitance as a coefficient of the voltage's derivative
-----------------------------------------------------------------
With the SINK capacitance written as C(V) times the derivative of V, OpenVAF made the derivative
an implicit unknown, and the bridge run took 21 Newton iterations a time point and again stopped
with too small a step. The model now takes the derivative of a charge table Q(V), which the bench
integrates from the measured capacitance. The run to the first cathodic edge then took 1,533
iterations instead of 26,510.

6.3 Exponentials in the tables overflowed in Newton steps
---------------------------------------------------------
The rounded tables and the low-voltage knee used ln(1 + exp(x)) directly. Newton steps that put
SINK tens of volts away overflowed it, and the bridge run needed 18 iterations a time point. The
function is now limited outside ``|x| = 30``, where it equals x or exp(x) to double precision.

6.4 Bridge run stopped in eight of 50 samples
---------------------------------------------
With a relative tolerance of 1e-3 the bridge block run took a third less time at tt, and its
phase charges moved by 0.007 pC. In the sign-off run of commit 0920bd3 (``.ci/run`` on a clean
clone) it stopped with too small a time step at the level shifter's output GS2, at the end of the
cathodic phase, in eight of the 50 mismatch samples, so ``imbalance_mismatch`` had no figure. The
same eight decks with the tolerance of 1e-4 of the channel bench ran through, and the bench is
back at 1e-4.

6.5 Trapezoidal rule stopped the model's pulse runs at a level shifter
---------------------------------------------------------------------
With the trapezoidal rule and a truncation factor of 20, the model's four-pulse run took a fifth
fewer Newton iterations than Gear at a factor of 28, and came closer to the imbalance of a factor
of 7 at tt (0.009307 % against 0.009313 %, Gear at 28 giving 0.009293 %). In the 50 mismatch
samples at tt, however, 24 runs stopped on too small a step at the level shifter's node GS1 as
WAKE rose in the third pulse (610.5 us). Damping the rule (xmu of 0.45 or 0.4) moved the failure
to other samples instead of removing it, and a relative tolerance of 2e-4 stopped sample 1 at
70.5 us. The pulse runs keep Gear at 28. The model's block runs now take gmin steps of a factor 3
at most, and the DAC sweep gives up a step after 20 iterations, which halves the sweep's
iterations and takes a seventh off the core runs', with every parameter within 7e-11 of the
earlier runs over the 50 samples (``signoff sim`` of the model bench at tt, commit 7086cde). The
four-pulse run through the transistor bridge, about 9,400 time points of which three quarters
fall at the 28 phase edges, still takes about two thirds of a sample's 40 CPU seconds.
