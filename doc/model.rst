Model of DAC and sink
=====================

``model/ona_model.va`` is a Verilog-A model of the DAC and the four-segment sink, compiled by
OpenVAF in ``make all`` and loaded through the configuration's ``[spice] osdi``. It takes the
macro's own logic lines (CODE, WAKE, SEG, CATH and ANOD) as voltages and drives the SINK node. It
uses no event function, so every logic line enters through a smooth step of width 100 mV about
VDD/2, and every table through a smooth interpolation.

1 Equations
-----------

The DAC current is the sum of the bit currents of the code,

    IDAC = I0 + sum over b of Ib * s(CODEb),

where s() is the smooth step and I0 the current at code 0. Segment k conducts with weight
e_k = s(WAKE) * s(SEGk), and all four together with weight F = e_0 e_1 e_2 e_3. The sink current is

    I(SINK) = IDAC * (1 + F (r(V) - 1)) * sum over k of e_k g_k(V) + dQ(V)/dt + I_edge,

where V is the SINK voltage, g_k(V) is segment k's gain alone (its current into SINK over IDAC),
r(V) is the current of the four together over the sum of the four alone, and Q(V) is the charge of
the SINK capacitance, taken between its one-on and four-on tables by F. Each table holds nine
levels from 0.5 V to 4.5 V, and the model joins them by straight lines rounded over a tenth of an
interval. Below about 0.2 V the current falls smoothly to zero. I_edge can carry a charge for each
phase, q_cath or q_anod, as a pulse of 50 ns at the start of the phase, formed from the phase level
less a copy of it delayed through an internal RC node. The sign-off runs set both to zero, because
the model stands inside the transistor bridge there (section 3). A 50 mV step stopped the pulse
runs at a level shifter at ff_hot, where the segments switched too sharply (Design faults, section
4.15).

Because g_k, r and Q are functions of the SINK voltage, the shield's body current, the output
resistance and the difference between four segments in the cathodic phase and one in the anodic
phase all stay in the model, and a mismatch sample moves each segment's four-on and one-on current
separately (Design review, case C3).

2 Parameters
------------

The model bench (``benches/model.py``, bench ``model``) makes the parameters at the corner and the
mismatch sample that the sign-off tool gives, writes them into ``params.spice`` in its own run
folder and reads them back in the same run. The block runs are given in the following table.

.. list-table::
   :header-rows: 1

   * - Block run
     - Circuit
     - Parameters
   * - ``benches/model/dac.sp``
     - ona_bias and ona_dac into the extracted core with the comparator on its bias line, four
       segments on, SINK at 2.5 V, code lines through 1 kOhm, codes 0 and the six single bits in
       one DC sweep
     - I0 and the bit currents Ib less I0, b = 0 to 5
   * - ``benches/model/core.sp``
     - ona_bias, ona_shg, ona_comp and the extracted core, 6.3 uA into IDAC through 1 GOhm, SINK
       ramped from 0.4 V to 4.6 V and back in 100 us each way, four segments on and each one alone
     - g_k, r (the mean of the two ramps) and Q (half their difference)

3 Model runs
------------

``benches/model/pulses.sp`` places the model, in place of DAC and core, inside the macro's own
ona_ctrl, ona_bias, ona_shg, five level shifters and ona_bridge, drives them from the co-simulated
sequencer through 1 kOhm and loads the bridge with the electrode (6 kOhm and 7 nF). The bench runs
it for four pulses at code 63 and prints ``imbalance_pct`` and ``imbalance1_pct`` (each pulse),
with the charges integrated by the same product code as the channel bench. At the nominal sample
it also runs the channel's cathodic bench on transistors and prints ``fs_err_pct``, the model's
mean cathodic current over that of the transistors, less one. The bridge's own phase charges,
``q_cath_pC`` and ``q_anod_pC``, are printed for the record as the first transistor pulse less
the same pulse behind the ideal switches of ``benches/model/ideal.sp``, and feed no row. Each
measurement of the bench (bit currents, four-on ratio, bridge charges, cathodic current and
full-scale error) is a function of ``onastim/model_params.py`` with tests of its own.

The channel bench (``benches/model.py --channel``, bench ``channel``) makes the same parameters
and runs the model's four pulses beside the channel deck on transistors. It prints the channel's
own figures under the names of ``benches/channel_post.py``, the model's four-pulse imbalance as
``imbalance_model_pct``, and ``imbalance_gap_pp``, the model's four-pulse imbalance less the
transistors'. The channel transient thus runs once for both, and the ``model`` bench stays short
for the mismatch samples and the planted fault of the core.

The long records are made by ``make model-records`` and given in Model records. The 64-pulse
record runs the model inside the transistor bridge, as the sign-off bench does, and the 1,024-pulse
record and the sweep over every code from 1 to 63 run it behind the ideal switches carrying the
bridge's phase charges, because the transistor bridge would take hours there.
