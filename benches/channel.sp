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
* Sequencer, four pulses, and the electrode
* ------------------------------------------------------------------------------
.param pulses = 4
.include $ROOT/benches/common/sequencer.spi
.include $ROOT/benches/common/electrode.spi

* A charge tolerance of 1 fC stays far below the edge charge of each phase and
* needs a quarter fewer iterations than 0.1 fC, while the windows move by
* 0.1 ns at most (code 8).
.options reltol=1e-4 abstol=1e-13 chgtol=1e-15
.save i(vie) v(nc) v(e1) v(wake) v(cath) v(anod) v(seg0) v(seg1) v(seg2) v(seg3)
+ i(vdd) i(vstim) v(comp) v(ncode)

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------
* XSPICE lowers trtol from 7 to 1 for the whole circuit, which gave over a
* thousand steps of 10 fs to 1 ps at every logic edge. The control logic, level
* shifters and clamp driver still hold the step near 10 ps for the first 2 ns
* of each edge. A truncation factor of 28 takes about 30% fewer points there
* than the 7 of the other benches, while the imbalance and charge check move
* by 0.0004 percentage points and the windows by 0.28 ns at most (code 8). The
* 1 us step cap serves the plateaus.
.control
set num_threads=1
set xtrtol=28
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
