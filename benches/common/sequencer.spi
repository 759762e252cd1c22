* ------------------------------------------------------------------------------
* sequencer.spi  Sequencer on the 200 kHz bench clock
* ------------------------------------------------------------------------------

* The clock is a NAND gate fed back on itself through its 2.5 us delay. It
* idles high until CLKEN rises, so its first rising edge (5.5 us) falls inside
* reset, because the flops reset on an edge only. RUN falls inside the last of
* the deck's pulses, which ends its group of four.
.model seq_clk  d_nand rise_delay={tclk/2} fall_delay={tclk/2} input_load=1f
.model seq_in   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model seq_out  dac_bridge out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge}
.model seq_mark dac_bridge out_low=0 out_high=1 t_rise=1u t_fall=1u

aseq_in   [clken rst_n run] [d_clken d_rst_n d_run] seq_in
aclk      [d_clken d_clk] d_clk seq_clk
aseq      [d_clk d_rst_n d_run] [d_wake d_cath d_anod d_seg3 d_seg2 d_seg1 d_seg0 d_rot1 d_rot0] ona_seq
aseq_out  [d_wake d_cath d_anod d_seg3 d_seg2 d_seg1 d_seg0] [wake_s cath_s anod_s seg3_s seg2_s seg1_s seg0_s] seq_out

* Each clock edge must also be an analog time point. The co-simulated
* sequencer cannot take back a step, and a step that ends far past an edge is
* cut back to the sequencer's output, which can leave the simulator short of
* it and stop Icarus on a time reversal. The bridge posts a breakpoint at each
* edge into a load that nothing reads.
aclk_mark [d_clk] [clk_mark] seq_mark
Rclk_mark clk_mark 0 1meg

vclken clken 0 pwl(0 0 0.5u 0 {0.5u+tedge} {vdd})
vrst   rst_n 0 pwl(0 0 7u 0 {7u+tedge} {vdd})
vrun   run   0 pwl(0 {vdd} {300u*pulses - 200u} {vdd} {300u*pulses - 200u + tedge} 0)

* sequencer lines reach the inputs through 1 kOhm
Rwake wake_s wake 1k
Rcath cath_s cath 1k
Ranod anod_s anod 1k
Rseg0 seg0_s seg0 1k
Rseg1 seg1_s seg1 1k
Rseg2 seg2_s seg2 1k
Rseg3 seg3_s seg3 1k
