<!-- ------------------------------------------------------------------------------
     README.md  Onastim biphasic stimulator channel for SKY130
     ------------------------------------------------------------------------------ -->

# Onastim

Onastim is a one-channel biphasic current stimulator macro for an implanted peripheral-nerve
stimulator on SKY130. A 6-bit current DAC (0.1 uA steps) sets the amplitude, four matched
regulated-cascode sink segments carry it at a 1:6 ratio, and a 5 V H-bridge steers it through the
electrode. All four segments conduct in the 50 us cathodic phase (151.2 uA at code 63) and one
segment conducts in the 200 us anodic phase (37.8 uA). A 2-bit counter in the sequencer hands the
anodic phase to the next segment on each pulse, so segment mismatch cancels over four pulses with
no trim. Between pulses the macro sleeps, and WAKE raises it 10 us before each pulse.

## 1 Block diagram

The signal path runs from the bench reference to the electrode as follows.

```
 IREF 1.6 uA --> ona_bias --> ona_dac (6 b) --> IDAC --> ona_core: ona_sink reference branch (VG, VREFD)
                    |  op-amp, comparator and shield bias        |
                    v                                            v
          ona_ota x4 --- G0..G3 ---> g5v0d10v5 cascodes ---> MSH ---> SINK ---> ona_bridge ---> E1, E2
          (D_k against VREFD)        nfet_01v8 mirrors x6     ^                 MPC  VSTIM to E2
                    |                                         |                 MNA  VDD to E1
                    +--- G0..G3 ---> ona_comp ---> COMP      SHG                MS1  E1 to SINK
                                     (G_k against VCREF)      |                 MS2  E2 to SINK
          IBS ---> ona_shg (VSTIM) -------------------------- +--- SHC -------> MD   VSTIM to SINK (clamp)
 WAKE CATH ANOD SEG[3:0] CODE[5:0] ---> ona_ctrl ---> ona_ls x5 -----> bridge gates, clamp gate
```

The datasheet, with the electrical characteristics over the four corners, the charge balance,
the first wake after standby and what was not verified, is [doc/datasheet.rst](doc/datasheet.rst).

The leaf cells are xschem schematics under `xschem/`, netlisted by `make`. `ona_core` (the sink
and its four op-amps) is also drawn: `layout/ona_core.py` writes its GDS in `make all`, and every
bench of the channel simulates its capacitance-only extraction. `spice/onastim.spice` is the macro.
The sequencer that drives WAKE, CATH, ANOD and SEG is `rtl/ona_seq.sv`, co-simulated in ngspice
through `d_cosim` and Icarus Verilog. Its self-checking testbench and reset test are under
`rtl/tb/`, and `flow/run.py` takes it through the stock OpenROAD flow on sky130hd. The Verilog-A
model of the DAC and sink, `model/ona_model.va`, is compiled by OpenVAF and takes its parameters
from block simulations of the transistors at each corner and mismatch sample (document Model of
DAC and sink).

The shield MSH keeps every high-voltage device of the sink path under about 2.2 V. Its gate SHG
comes from `ona_shg`, one gate voltage above VDD, and the clamp MD holds SINK near 2 V between
phases from a second level SHC, with its gate at VSS for the whole of each phase. In sleep the
op-amps, comparator, shield level and clamp are off, while the DAC, the reference branch and the
VG follower, which the bench reference alone feeds, stay on and hold VG. With the bench reference
off the macro is in standby and draws only leakage.

The macro's pins are given in the following table.

| Pin       | Direction | Range          | Function                                                      |
|-----------|-----------|----------------|---------------------------------------------------------------|
| VDD       | supply    | 1.62 to 1.98 V | core supply and anodic source                                 |
| VSTIM     | supply    | 4.5 to 5.5 V   | stimulus supply, cathodic source, clamp, shield gate level    |
| VSS       | ground    | 0 V            | substrate and sink return                                     |
| IREF      | input     | analog         | 1.6 uA drawn from the pin by the reference                    |
| VCREF     | input     | analog         | compliance threshold, 1.30 V                                  |
| CODE[5:0] | input     | 1.8 V logic    | amplitude, 0.1 uA of DAC current per LSB, latched while WAKE is high |
| WAKE      | input     | 1.8 V logic    | powers up op-amps, comparator, shield gate level and clamp    |
| CATH      | input     | 1.8 V logic    | cathodic phase, E2 to VSTIM and E1 to the sink                |
| ANOD      | input     | 1.8 V logic    | anodic phase, E1 to VDD and E2 to the sink                    |
| SEG[3:0]  | input     | 1.8 V logic    | segment enables, all four cathodic and one anodic             |
| E1, E2    | inout     | 0 V to VSTIM   | electrode, E1 stimulating and E2 return                       |
| COMP      | output    | 1.8 V logic    | high while a cascode gate is above VCREF, valid while CATH or ANOD is high |

CATH and ANOD together, or either without WAKE, leave the bridge open. CODE may change at any
time, and a change while WAKE is high takes effect at the next wake.

## 2 Results

<!-- results: made by tools/results_table.py -->
The table below was made by `tools/results_table.py` from `signoff run signoff/onastim.toml` in `.ci/run` on a clean clone of commit 840151a, under a folder whose path holds a capital letter, with an empty HOME, with `ona_core` simulated from the capacitance-only extraction of its layout and every other cell from its schematic netlist (the loop and DAC benches use the schematics of the sink and op-amps, because the drawn core joins each op-amp to its cascode gate inside, and the loop step bench gives the second view of the loops on the extracted core). Model rows come from the Verilog-A model inside the transistor bridge, with parameters from block runs at the same corner and sample, and the sequencer rows from Icarus and the stock OpenROAD flow. Each corner gives the worst value there, or the range over segments, pulses and samples. The verdict was SIGNOFF OPEN, with every failing row on the pending list, and the whole of `.ci/run` exited 0 after 73.0 CPU minutes and 10.3 minutes on 8 cores, within the CPU budget of 150 minutes. The run of commit 678140b took 129.7 CPU minutes and 18.1 minutes on the same machine, whose speed drifts (the model bench's unchanged four-pulse deck took a median of 28 s of CPU in one run of its 50 samples and 18 s in another), so only part of the difference comes from the design. In the drawn core's own configuration, `signoff run signoff/ona_core.toml` passed (SIGNOFF PASS): DRC clean in both decks, LVS matched, fullscale_core within its limits at the four corners and the area of 49,294 um2 within its goal of 50,000 um2, and `make antenna` found no antenna violation. The four planted faults (a DAC bit, a core unit drawn narrow, a sequencer stop one pulse early, and a layout pair moved to the wrong segment) were caught. The status words are the sign-off tool's own, which says "on the schematic" for every run in which any cell is simulated from its schematic.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| function_tt | >= 4 | pulses | 4 |  |  |  | met on the schematic |
| function | >= 4 | pulses | 4 | 4 | 4 | 4 | met on the schematic |
| fullscale | >= 143.64 and <= 158.76 | uA | 150.4 | 150 | 150.4 | 150.6 | met on the schematic |
| droop | <= 0.1 | % |  | 0.0008 |  |  | met on the schematic |
| imbalance | >= -0.1 and <= 0.1 | % | 0.009362 | 0.008522 | 0.008709 | 0.0004343 | met on the schematic |
| imbalance_mismatch | >= -0.1 and <= 0.1 | % | 0.006996, 0.01166 (3sigma of 50 samples) |  |  |  | met on the schematic |
| wake | <= 5 | us | 1.757 (code 1), 1.334 (code 63) | 1.839 (code 1), 1.686 (code 63) | 1.906 (code 1), 1.511 (code 63) | 1.772 (code 1), 1.229 (code 63) | met on the schematic |
| standby | <= 200 | nA |  |  |  | 60.89 | met on the schematic |
| overhead | <= 120 | uA | 57.67 |  |  |  | met on the schematic |
| phase_margin | >= 55 | deg | 80.36 to 81.03 (code 1), 87.78 to 87.79 (code 63) | 81.03 to 81.64 (code 1), 87.72 to 87.73 (code 63) | 80.76 to 81.42 (code 1), 87.94 to 87.94 (code 63) | 79.73 to 80.47 (code 1), 87.7 to 87.71 (code 63) | met on the schematic |
| model_agreement | <= 2 | % | 0.0053 | 0.005 | 0.0051 | 0.0059 | met on the schematic |
| sequencer_bench | <= 0 |  | 0 |  |  |  | met |
| sequencer_reset | <= 0 |  | 0 |  |  |  | met |
| flow_violations | <= 0 |  | 0 |  |  |  | met |
| flow_setup | >= 0 | ns | 3996, 3999 |  |  |  | met |
| flow_hold | >= 0 | ns | 0.4041, 0.1196 |  |  |  | met |
| imbalance_stretch | >= -0.02 and <= 0.02 | % | 0.009362 | 0.008522 | 0.008709 | 0.0004343 | met on the schematic (stretch) |
| imbalance_mismatch_stretch | >= -0.02 and <= 0.02 | % | 0.006996, 0.01166 (3sigma of 50 samples) |  |  |  | met on the schematic (stretch) |
| dnl | <= 0.5 | LSB | 0.0704 to 0.4322 (30 samples) |  |  |  | met on the schematic (stretch) |
| comp_rise | <= 2 | us | 0.7635 | 0.6648 | 0.536 | 0.7872 | met on the schematic |
| comp_fall | <= 2 | us | 0.2834 | 0.1616 | 0.1894 | 0.3935 | met on the schematic |
| comp_quiet | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| comp_rise_ff_cold | <= 2 | us |  |  |  | 0.2531 (temp=0 vlow=0 vstim=4.5) | met on the schematic |
| comp_fall_ff_cold | <= 2 | us |  |  |  | 0.4315 (temp=0 vlow=0 vstim=4.5) | met on the schematic |
| comp_quiet_ff_cold | <= 0 |  |  |  |  | 0 (temp=0 vlow=0 vstim=4.5) | met on the schematic |
| wake_ff_cold | <= 5 | us |  |  |  | 2.142 (code 1 temp=0 vstim=4.5), 1.227 (code 63 temp=0 vstim=4.5) | met on the schematic |
| vrefd_ff_cold | >= 0.15 and <= 0.2 | V |  |  |  | 0.1582 (temp=0 vstim=4.5) | met on the schematic |
| gate_headroom | <= 1.2 | V |  | 1.077 |  |  | met on the schematic |
| gate_below_vcref | >= 30 | mV | 309.5 | 223.4 | 276.9 | 410.2 | met on the schematic |
| vrefd | >= 0.15 and <= 0.2 | V | 0.1716 | 0.1643 | 0.1919 | 0.185 | met on the schematic |
| ugf | >= 1 and <= 3 | MHz | 1.354 to 1.366 (code 1), 1.365 to 1.375 (code 63) | 1.322 to 1.332 (code 1), 1.327 to 1.336 (code 63) | 1.151 to 1.16 (code 1), 1.157 to 1.165 (code 63) | 1.348 to 1.361 (code 1), 1.335 to 1.346 (code 63) | met on the schematic |
| loop_overshoot | <= 13 | % | 0.01875, 0.01875 (code 1), 0 (code 63) | 0 (code 1), 0 (code 63) | 0.01623 to 0.03246 (code 1), 0 (code 63) | 0.01674, 0.03348 (code 1), 0 (code 63) | met on the schematic |
| powerup_charge | >= -1 and <= 1 | pC | -0.008661 | -0.007585 | -0.01133 | -0.01484 | met on the schematic |
| code_latch | >= -1 and <= 1 | % | 0.008284 | 0.007533 | 0.008007 | -0.0007965 | met on the schematic |
| sink_level_cathodic | >= -50 and <= 50 | mV | 1.28 |  |  |  | met on the schematic |
| sink_level_anodic | >= -50 and <= 50 | mV | -2.995 |  |  |  | met on the schematic |
| comp_false | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| charge_check | >= -0.005 and <= 0.005 | % | 0.0001793 | 0.0001396 | 0.000199 | 0.0002086 | met on the schematic |
| window_cathodic | >= -3 and <= 3 | ns | 3.092 to 3.176 | 2.611 to 2.655 | 3.154 to 3.168 | 3.626 to 3.689 | pending |
| window_anodic | >= -3 and <= 3 | ns | -0.8797 to -0.8655 | -0.5653 to -0.5393 | -2.519 to -2.497 | -0.9278 to -0.9186 | met on the schematic |
| model_channel | >= -0.005 and <= 0.005 | pp | -1.6e-05 | 0.000238 | -0.000195 | 0.000286 | met on the schematic |
| model_single | >= -0.1 and <= 0.1 | % | 0.009317 to 0.009378 | 0.008702 to 0.008791 | 0.008433 to 0.008573 | 0.000689 to 0.000734 | met on the schematic |
| wake_long_sleep | <= 5 | us | 1.762 (code 1), 1.33 (code 63) | 1.846 (code 1), 1.701 (code 63) | 1.93 (code 1), 1.53 (code 63) | 1.762 (code 1), 1.251 (code 63) | met on the schematic |
| function_low | >= 4 | pulses | 4 (code 8), 4 (code 16), 4 (code 32) | 4 (code 8), 4 (code 16), 4 (code 32) | 4 (code 8), 4 (code 16), 4 (code 32) | 4 (code 8), 4 (code 16), 4 (code 32) | met on the schematic |
| imbalance_low | >= -0.1 and <= 0.1 | % | 0.06992 (code 8), 0.03502 (code 16), 0.01785 (code 32) | 0.06451 (code 8), 0.03219 (code 16), 0.01633 (code 32) | 0.07064 (code 8), 0.03475 (code 16), 0.01721 (code 32) | -0.0004236 (code 8), -0.0003305 (code 16), 0.0002157 (code 32) | met on the schematic |
| core_share_0 | <= 0.0017 |  | 0.00428 (sigma/mean of 50 samples) |  |  |  | pending |
| core_share_1 | <= 0.0017 |  | 0.005126 (sigma/mean of 50 samples) |  |  |  | pending |
| core_share_2 | <= 0.0017 |  | 0.004445 (sigma/mean of 50 samples) |  |  |  | pending |
| core_share_3 | <= 0.0017 |  | 0.005378 (sigma/mean of 50 samples) |  |  |  | pending |
| core_rotation | >= -0.01 and <= 0.01 | % | -0.0004473 to -0.000156 (50 samples) |  |  |  | met on the schematic |
<!-- /results -->

The electrode current and the voltage on the 7 nF capacitor over the four pulses of the channel
bench at tt are shown below (code 63, commit ab4de2e, `ona_core` extracted from its layout and the
other cells from their schematics, made by `make plots`). The narrow spikes at the phase edges are
the charging of the SINK and terminal capacitance.

![Electrode current and capacitor voltage](doc/channel_tt.png)

The drawn core (219.7 um by 224.4 um, 0.049 mm2 at commit a4ff4cc) is shown below (`make
layout-png`). The four op-amps stand above and below the ringed cascode row on the left, and the
24 mirror units with the reference unit in a 5 by 5 array inside a ring of dummies, with the rest
of the sink cell above them, on the right, across a spine of met4 lines. Its floorplan and return
paths are described in the document Core layout.

![Layout of ona_core](doc/ona_core_layout.png)

## 3 Use

Two commands do all the set-up on a fresh machine with the tools listed below. Each builds the
netlists, the GDS of the core and the sequencer, and installs the pinned Python packages of
`requirements.txt` into `build/venv`.

The main job runs four pulses at the typical corner, prints the channel figures and each row as
met, pending or missed against `signoff/pending`, and writes `build/channel/channel_tt.png` with
the electrode current and voltage. It takes about three and a half minutes (3 min 20 s at tt on
commit 0eeb67d, the channel deck with the model's block runs beside it):

    make channel

The tests run the kit's antenna check on the drawn core, pytest on the charge integration and
the model bench's measurements, then `signoff run` whole on `signoff/onastim.toml` (the channel,
kind models) and `signoff/ona_core.toml` (the drawn core, kind analog, with DRC, LVS and
extraction), and print `signoff/pending`:

    make check

The sign-off runs no antenna rules, so `make antenna` stands in for them. It runs the kit's
antenna check in Magic on every drawn cell, and any violation, or a check that does not finish,
fails it. `.ci/run` runs `make all` and `make check` and prints its own CPU minutes (user and
system time of everything that it ran) beside its wall time as its last line, because a CI
machine may have fewer cores than this one.

`make seq` runs the sequencer's testbench and reset test, and `make flow` the OpenROAD flow of the
sequencer (about three minutes on two cores).

Longer records stay outside CI, and each writes its table into a document of its own.
`make model-records` runs the model for 1,024 pulses and at every code, and `make wake-standby`
records the first wake after standby at every corner. `make codesweep` records the
imbalance at codes 1 to 63 at tt and ss_hot, `make crossings` runs each block's shortest bench at
the crossings of the supply and temperature ranges, and `make channel-mismatch` runs the core
mismatch bench and the channel at five fixed mismatch seeds. `make plots` remakes
`doc/channel_tt.png` and `make layout-png` the picture of the core.

The project needs `signoff`, the sign-off command installed on this machine, which judges every
bench against the locked limits of the specification. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.
The other tools are xschem, ngspice 45 with `d_cosim`, Icarus Verilog, OpenVAF, Magic, Netgen,
KLayout with its Python module (`$PYTHON_EXE`), OpenROAD-flow-scripts (`$FLOW_HOME`) with
OpenROAD and Yosys, GNU make, patch and Python 3.11 with `venv`, with the SKY130 kit under
`$PDK_ROOT`.
