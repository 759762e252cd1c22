* model_ideal  model of DAC and sink behind an ideal bridge
* ------------------------------------------------------------------------------
* ideal.sp  Model pulses behind ideal switches, for the bridge charges
* ------------------------------------------------------------------------------

.include params.spice
.include $ROOT/build/rtl/ona_seq.cosim.spice

.param code   = 63
.param pulses = 4
.csparam pulses = {pulses}
.param tclk   = 5u
.param tedge  = 10n
.param ron    = 200
.param vclamp = 2.0

* ------------------------------------------------------------------------------
* Supplies and code pins
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vstim vstim 0 {vstim}

.param b0 = 'code - 2*floor(code/2)'
.param b1 = 'floor(code/2) - 2*floor(code/4)'
.param b2 = 'floor(code/4) - 2*floor(code/8)'
.param b3 = 'floor(code/8) - 2*floor(code/16)'
.param b4 = 'floor(code/16) - 2*floor(code/32)'
.param b5 = 'floor(code/32) - 2*floor(code/64)'
Vc0 code0 0 {vdd*b0}
Vc1 code1 0 {vdd*b1}
Vc2 code2 0 {vdd*b2}
Vc3 code3 0 {vdd*b3}
Vc4 code4 0 {vdd*b4}
Vc5 code5 0 {vdd*b5}

.include $ROOT/benches/common/sequencer.spi

* logic input loads
Cwake wake 0 20f
Ccath cath 0 20f
Canod anod 0 20f
Cseg0 seg0 0 20f
Cseg1 seg1 0 20f
Cseg2 seg2 0 20f
Cseg3 seg3 0 20f


* ------------------------------------------------------------------------------
* Model of DAC and sink
* ------------------------------------------------------------------------------
Nsink code0 code1 code2 code3 code4 code5 wake seg0 seg1 seg2 seg3 cath anod sink 0 ona_sink_model

* ------------------------------------------------------------------------------
* Bridge: switches that follow the phase lines, clamp between phases
* ------------------------------------------------------------------------------
.func on(v) '0.5 + 0.5*tanh((v - vdd/2)/0.05)'
Bpc  vstim e2   i = 'v(vstim, e2)*on(v(cath))/ron'
Bs1  e1    sink i = 'v(e1, sink)*on(v(cath))/ron'
Bna  vdd   e1   i = 'v(vdd, e1)*on(v(anod))/ron'
Bs2  e2    sink i = 'v(e2, sink)*on(v(anod))/ron'
Bmd  vcl   sink i = 'v(vcl, sink)*(1 - on(v(cath)))*(1 - on(v(anod)))/(5*ron)'
Vcl  vcl   0 {vclamp}
Csink sink 0 30f
Ce1   e1   0 50f
Ce2   e2   0 50f

.include $ROOT/benches/common/electrode.spi

* E2 meets only the switches here
Rs1  e2 0  10G

.options reltol=1e-4 abstol=1e-13 chgtol=1e-16 method=gear
.save i(vie) v(nc) v(e1) v(wake) v(cath) v(anod) v(seg0) v(seg1) v(seg2) v(seg3) v(sink)

.control
set num_threads=1
set xtrtol=7
let tstop = 300u*pulses + 10u
tran 100n $&tstop 0 2u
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
