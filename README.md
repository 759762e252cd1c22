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
 IREF 1.6 uA --> ona_bias --> ona_dac (6 b) --> IDAC --> ona_sink reference branch (VG, VREFD)
                    |  op-amp and comparator bias                |
                    v                                            v
          ona_ota x4 --- G0..G3 ---> g5v0d10v5 cascodes ---> SINK ---> ona_bridge ---> E1, E2
          (D_k against VREFD)        nfet_01v8 mirrors x6              MPC  VSTIM to E2
                    |                                                  MNA  VDD to E1
                    +--- G0..G3 ---> ona_comp ---> COMP                MS1  E1 to SINK
                                     (G_k against VCREF)               MS2  E2 to SINK
 WAKE CATH ANOD SEG[3:0] CODE[5:0] ---> ona_ctrl ---> ona_ls x4 -----> MD   VDD to SINK (clamp)
```

The cells are xschem schematics under `xschem/`, netlisted by `make`. `spice/ona_core.spice` joins
the sink and its four op-amps, and `spice/onastim.spice` is the macro. The sequencer that drives
WAKE, CATH, ANOD and SEG is `rtl/ona_seq.sv`, co-simulated in ngspice through `d_cosim` and Icarus
Verilog.

The macro's pins are given in the following table.

| Pin       | Direction | Range          | Function                                                      |
|-----------|-----------|----------------|---------------------------------------------------------------|
| VDD       | supply    | 1.62 to 1.98 V | core supply, anodic source and clamp                          |
| VSTIM     | supply    | 4.5 to 5.5 V   | stimulus supply, cathodic source and level shifters           |
| VSS       | ground    | 0 V            | substrate and sink return                                     |
| IREF      | input     | analog         | 1.6 uA drawn from the pin by the reference                    |
| VCREF     | input     | analog         | compliance threshold, 1.30 V                                  |
| CODE[5:0] | input     | 1.8 V logic    | amplitude, 0.1 uA of DAC current per LSB, latched while WAKE is high |
| WAKE      | input     | 1.8 V logic    | powers up bias, op-amps, comparator, DAC and clamp            |
| CATH      | input     | 1.8 V logic    | cathodic phase, E2 to VSTIM and E1 to the sink                |
| ANOD      | input     | 1.8 V logic    | anodic phase, E1 to VDD and E2 to the sink                    |
| SEG[3:0]  | input     | 1.8 V logic    | segment enables, all four cathodic and one anodic             |
| E1, E2    | inout     | 0 V to VSTIM   | electrode, E1 stimulating and E2 return                       |
| COMP      | output    | 1.8 V logic    | high while a cascode gate is above VCREF                      |

CATH and ANOD together, or either without WAKE, leave the bridge open. CODE may change at any
time, and a change while WAKE is high takes effect at the next wake.

## 2 Results

<!-- results: made by tools/results_table.py -->
The table below was made by `tools/results_table.py` from `signoff run signoff/onastim.toml` in `.ci/run` on a clean clone of commit ef942f0, with every cell simulated from its schematic netlist (no layout yet). Each corner gives the worst value there, or the range over segments and pulses. The verdict was SIGNOFF OPEN: every failing row is on the pending list.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| function_tt | >= 4 | pulses | 4 |  |  |  | met on the schematic |
| function | >= 4 | pulses | 4 | 4 | 4 | 4 | met on the schematic |
| fullscale | >= 143.64 and <= 158.76 | uA | 150.4 | 150 | 150.4 | 150.7 | met on the schematic |
| droop | <= 0.1 | % |  | 0.0206 |  |  | met on the schematic |
| imbalance | >= -0.1 and <= 0.1 | % | 0.01405 | 0.007305 | 0.04249 | 0.007602 | met on the schematic |
| imbalance_mismatch | >= -0.1 and <= 0.1 | % | no figure | no figure | no figure | no figure | pending |
| wake | <= 5 | us | 2.786 (code 1), 1.8 (code 63) | 1.969 (code 1), 3.457 (code 63) | 2.176 (code 1), 3.731 (code 63) | 4.52 (code 1), 2.243 (code 63) | met on the schematic |
| standby | <= 200 | nA |  |  |  | 41.35 | met on the schematic |
| overhead | <= 120 | uA | 45.02 |  |  |  | met on the schematic |
| phase_margin | >= 55 | deg | 83.48 (code 1), 87.45 (code 63) | 84.04 (code 1), 87.79 (code 63) | 84 (code 1), 87.85 (code 63) | 83.02 (code 1), 87.31 (code 63) | met on the schematic |
| model_agreement | <= 2 | % | no figure | no figure | no figure | no figure | pending |
| sequencer_bench | <= 0 |  | no figure |  |  |  | pending |
| sequencer_reset | <= 0 |  | no figure |  |  |  | pending |
| flow_violations | <= 0 |  | no figure |  |  |  | pending |
| flow_setup | >= 0 | ns | no figure |  |  |  | pending |
| flow_hold | >= 0 | ns | no figure |  |  |  | pending |
| imbalance_stretch | >= -0.02 and <= 0.02 | % | 0.01405 | 0.007305 | 0.04249 | 0.007602 | missed on the schematic (stretch) |
| imbalance_mismatch_stretch | >= -0.02 and <= 0.02 | % | no figure | no figure | no figure | no figure | not measured (stretch) |
| dnl | <= 0.5 | LSB | 0.04669 to 0.3764 (30 samples) |  |  |  | met on the schematic (stretch) |
| comp_rise | <= 2 | us | 0.8532 | 0.4808 | 0.4304 | 1.248 | met on the schematic |
| comp_fall | <= 2 | us | 0.2132 | 0.1109 | 0.1344 | 0.3168 | met on the schematic |
| comp_quiet | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| gate_headroom | <= 1.2 | V |  | 1.119 |  |  | met on the schematic |
| gate_below_vcref | >= 30 | mV | 284.4 | 180.8 | 235.6 | 402.1 | met on the schematic |
| vrefd | >= 0.15 and <= 0.2 | V | 0.1624 | 0.1692 | 0.1941 | 0.1613 | met on the schematic |
| ugf | >= 1 and <= 3 | MHz | 1.488 (code 1), 1.464 (code 63) | 1.432 (code 1), 1.419 (code 63) | 1.249 (code 1), 1.233 (code 63) | 1.5 (code 1), 1.42 (code 63) | met on the schematic |
| powerup_charge | >= -1 and <= 1 | pC | -0.008746 | -0.007614 | -0.01155 | -0.01543 | met on the schematic |
| code_latch | >= -1 and <= 1 | % | 0.01022 | 0.007773 | 0.03985 | 0.009053 | met on the schematic |
| comp_false | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| charge_check | >= -0.005 and <= 0.005 | % | 0.0002296 | 0.0002065 | 0.0002573 | 0.0002706 | met on the schematic |
| window_cathodic | >= -3 and <= 3 | ns | 5.531 to 5.749 | 4.847 to 5.029 | 5.699 to 5.854 | 6.491 to 6.73 | pending |
| window_anodic | >= -3 and <= 3 | ns | 5.883 to 5.89 | 6.209 to 6.215 | 4.563 to 4.568 | 6.211 to 6.22 | pending |
| wake_long_sleep | <= 5 | us | 1.696 (code 1), 2.204 (code 63) | 1.578 (code 1), 3.389 (code 63) | 2.258 (code 1), 3.672 (code 63) | 4.559 (code 1), 2.26 (code 63) | met on the schematic |
<!-- /results -->

The electrode current and the voltage on the 7 nF capacitor over the four pulses of the channel
bench at tt (code 63, schematic netlists, commit 3ad49da, written by `make channel`) are shown
below. The narrow spikes at the phase edges are the charging of the SINK, shield and terminal
capacitance.

![Electrode current and capacitor voltage](doc/channel_tt.png)

## 3 Use

Two commands do all the set-up on a fresh machine with the tools listed below. Each builds the
netlists and the sequencer and installs the pinned Python packages of `requirements.txt` into
`build/venv`.

The main job runs four pulses at the typical corner, prints the imbalance and the other channel
figures, and writes `doc/channel_tt.png` with the electrode current and voltage:

    make channel

The tests run pytest on the charge integration, then `signoff run signoff/onastim.toml` whole,
and print `signoff/pending`:

    make check

The project needs `signoff`, the sign-off command installed on this machine, which judges every
bench against the locked limits of the specification. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.
The other tools are xschem, ngspice 45 with `d_cosim`, Icarus Verilog, GNU make, patch and
Python 3.11 with `venv`, with the SKY130 kit under `$PDK_ROOT`.
