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
<!-- /results -->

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
