* channel  four rotated pulses with the sequencer co-simulated
* ------------------------------------------------------------------------------
* channel.sp  Whole channel into 6 kOhm and 7 nF, sequencer in Icarus
* ------------------------------------------------------------------------------

.include $ROOT/spice/onastim.spice
.include $ROOT/build/rtl/ona_seq.cosim.spice

.param code = 63
.param tclk = 5u
.param tedge = 10n

* ------------------------------------------------------------------------------
* Bench supplies, references and code pins
* ------------------------------------------------------------------------------
.param iref = 1.6u
.include $ROOT/benches/common/supplies.spi

* the code as run, for the post script
Vcode ncode 0 {code}

* ------------------------------------------------------------------------------
* Sequencer on the 200 kHz bench clock
* ------------------------------------------------------------------------------
* The clock is a NAND gate fed back on itself through its 2.5 us delay. It
* idles high until CLKEN rises, so its first rising edge (5.5 us) falls inside
* reset, because the flops reset on an edge only. RUN falls after the fourth
* pulse has started.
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
vrun   run   0 pwl(0 {vdd} 1000u {vdd} {1000u+tedge} 0)

* sequencer lines reach the macro through 1 kOhm
Rwake wake_s wake 1k
Rcath cath_s cath 1k
Ranod anod_s anod 1k
Rseg0 seg0_s seg0 1k
Rseg1 seg1_s seg1 1k
Rseg2 seg2_s seg2 1k
Rseg3 seg3_s seg3 1k

* ------------------------------------------------------------------------------
* Electrode, current positive from E2 through it to E1
* ------------------------------------------------------------------------------
Vie  e2 ne 0
Re   ne nc 6k
Ce   nc e1 7n
* 10 GOhm paths give the electrode a defined operating point
Rcl  nc e1 10G
Re1  e1 0  10G

* KLU factors the 3670 equations about three times as fast as Sparse 1.3 (the
* deck has no .noise, which KLU breaks). A charge tolerance of 1 fC stays far
* below the edge charge of each phase and needs a quarter fewer iterations
* than 0.1 fC, while the windows move by 0.1 ns at most (code 8).
.options klu reltol=1e-4 abstol=1e-13 chgtol=1e-15
.save i(vie) v(nc) v(e1) v(wake) v(cath) v(anod) v(seg0) v(seg1) v(seg2) v(seg3)
+ i(vdd) i(vstim) v(comp) v(ncode)

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------
* XSPICE lowers trtol from 7 to 1 for the whole circuit, which gave over a
* thousand steps of 10 fs to 1 ps at every logic edge. xtrtol keeps the value
* of the other benches. The 1 us step cap serves the plateaus.
.control
set num_threads=1
set xtrtol=7
tran 100n 1210u 0 1u
set wr_singlescale
set wr_vecnames
set numdgt=15
let ie = i(vie)
let vc = v(nc) - v(e1)
let ivdd = -i(vdd)
let ivstim = -i(vstim)
wrdata channel.dat ie vc wake cath anod seg0 seg1 seg2 seg3 ivdd ivstim comp
let code = v(ncode)[0]
echo "code = $&code" > channel.code
rusage time
.endc
.end
