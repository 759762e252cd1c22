* channel  four rotated pulses at code 63 with the sequencer co-simulated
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

* ------------------------------------------------------------------------------
* Sequencer on the 200 kHz bench clock
* ------------------------------------------------------------------------------
* A single input threshold keeps each clock edge one edge in Icarus.
.model seq_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge}

aseq_in  [clk rst_n run] [d_clk d_rst_n d_run] seq_in
aseq     [d_clk d_rst_n d_run] [d_wake d_cath d_anod d_seg3 d_seg2 d_seg1 d_seg0 d_rot1 d_rot0] ona_seq
aseq_out [d_wake d_cath d_anod d_seg3 d_seg2 d_seg1 d_seg0] [wake_s cath_s anod_s seg3_s seg2_s seg1_s seg0_s] seq_out

* The flops reset on an edge only, so the first clock edge falls inside reset.
* RUN falls after the fourth pulse has started.
vclk clk_s 0 pulse(0 {vdd} 1u {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_s clk 1k
cclk clk 0 50f
vrst rst_n 0 pwl(0 0 2u 0 {2u+tedge} {vdd})
vrun run 0 pwl(0 {vdd} 1000u {vdd} {1000u+tedge} 0)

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

.options reltol=1e-4 abstol=1e-13 chgtol=1e-17
.save i(vie) v(nc) v(e1) v(wake) v(cath) v(anod) v(seg0) v(seg1) v(seg2) v(seg3)
+ i(vdd) i(vstim) v(comp)

.control
set num_threads=1
tran 100n 1210u
set wr_singlescale
set wr_vecnames
set numdgt=15
let ie = i(vie)
let vc = v(nc) - v(e1)
let ivdd = -i(vdd)
let ivstim = -i(vstim)
wrdata channel.dat ie vc wake cath anod seg0 seg1 seg2 seg3 ivdd ivstim comp
rusage time
.endc
.end
