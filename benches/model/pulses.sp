* model_pulses  model of DAC and sink inside the transistor bridge
* ------------------------------------------------------------------------------
* pulses.sp  Rotated pulses on the Verilog-A model
* ------------------------------------------------------------------------------

.include params.spice
.include $ROOT/build/rtl/ona_seq.cosim.spice

.param code   = 63
.param pulses = 4
.csparam pulses = {pulses}
.param tclk   = 5u
.param tedge  = 10n

* ------------------------------------------------------------------------------
* Supplies, bench reference and code pins
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vstim vstim 0 {vstim}
Iref  iref  0 1.6u
Rref  iref  0 1G

.param b0 = 'code - 2*floor(code/2)'
.param b1 = 'floor(code/2) - 2*floor(code/4)'
.param b2 = 'floor(code/4) - 2*floor(code/8)'
.param b3 = 'floor(code/8) - 2*floor(code/16)'
.param b4 = 'floor(code/16) - 2*floor(code/32)'
.param b5 = 'floor(code/32) - 2*floor(code/64)'
Vc0 c0s 0 {vdd*b0}
Vc1 c1s 0 {vdd*b1}
Vc2 c2s 0 {vdd*b2}
Vc3 c3s 0 {vdd*b3}
Vc4 c4s 0 {vdd*b4}
Vc5 c5s 0 {vdd*b5}
Rc0 c0s code0 1k
Rc1 c1s code1 1k
Rc2 c2s code2 1k
Rc3 c3s code3 1k
Rc4 c4s code4 1k
Rc5 c5s code5 1k

.include $ROOT/benches/common/sequencer.spi

* ------------------------------------------------------------------------------
* Control, bias, shield levels, level shifters and bridge as in the channel,
* with the model in place of DAC and core
* ------------------------------------------------------------------------------
xctrl vdd 0 wake cath anod seg0 seg1 seg2 seg3 code0 code1 code2 code3 code4 code5
+ wk wkb en0 en1 en2 en3 enb0 enb1 enb2 enb3 db0 db1 db2 db3 db4 db5 mdg cp ap ona_ctrl
xbias vdd 0 iref wk wkb vbpc ibn ib0 ib1 ib2 ib3 ibc ibs ona_bias
xshg  vdd vstim 0 ibs wkb shg shc ona_shg

xls_pc vdd vstim 0 cp  lspc gpc   ona_ls
xls_s1 vdd vstim 0 cp  gs1  lss1b ona_ls
xls_na vdd vstim 0 ap  gna  lsnab ona_ls
xls_s2 vdd vstim 0 ap  gs2  lss2b ona_ls
xls_md vdd vstim 0 mdg lsmd gmd   ona_ls

xbridge vdd vstim 0 e1 e2 sink gpc gna gs1 gs2 shc gmd ona_bridge

* the model reads the macro's own logic inputs
Nsink code0 code1 code2 code3 code4 code5 wake seg0 seg1 seg2 seg3 cath anod sink 0 ona_sink_model

.include $ROOT/benches/common/electrode.spi

* A relative tolerance of 1e-3 ran a third faster but stopped on too small a
* step at a level shifter in 8 of 50 mismatch samples, and the channel deck's
* charge tolerance of 1 fC in 21 of 50. The truncation factor is the channel
* deck's (below), which takes a third of the points off a pulse and moves its
* imbalance by 0.00002 percentage points against a factor of 7 (tt). The
* trapezoidal rule at a factor of 20 took a fifth fewer iterations, but
* stopped at GS1 on too small a step as WAKE rose in 24 of 50 samples.
.options reltol=1e-4 abstol=1e-13 chgtol=1e-16
.save i(vie) v(nc) v(e1) v(wake) v(cath) v(anod) v(seg0) v(seg1) v(seg2) v(seg3)

.control
set num_threads=1
set xtrtol=28
let tstop = 300u*pulses + 10u
tran 100n $&tstop 0 1u
set wr_singlescale
set wr_vecnames
set numdgt=15
let ie = i(vie)
let vc = v(nc) - v(e1)
let ivdd = 0*ie
let ivstim = 0*ie
let comp = 0*ie
wrdata pulses.dat ie vc wake cath anod seg0 seg1 seg2 seg3 ivdd ivstim comp
rusage time
.endc
.end
