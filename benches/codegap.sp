* codegap  CODE changed in the interphase gap of one pulse
* ------------------------------------------------------------------------------
* codegap.sp  Code latch holds both phases of a pulse at one code
* ------------------------------------------------------------------------------

.include $ROOT/spice/onastim.spice
.include $ROOT/benches/sink_levels.spi
.csparam vcath = {vcath}
.csparam vanod = {vanod}

* ------------------------------------------------------------------------------
* Supplies, bench reference and compliance threshold
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vstim vstim 0 {vstim}
Iref  iref  0 1.6u
Rref  iref  0 1G
Vcref vcr   0 1.30
Rcref vcr   vcref 10k

* ------------------------------------------------------------------------------
* Code pins at 63 through 1 kOhm. The host lowers CODE5 with a 5 ns edge at
* 70 us, in the interphase gap, so the pins then read 31.
* ------------------------------------------------------------------------------
Vc0 c0s 0 {vdd}
Vc1 c1s 0 {vdd}
Vc2 c2s 0 {vdd}
Vc3 c3s 0 {vdd}
Vc4 c4s 0 {vdd}
Vc5 c5s 0 pwl(0 {vdd} 70u {vdd} 70.005u 0)
Rc0 c0s code0 1k
Rc1 c1s code1 1k
Rc2 c2s code2 1k
Rc3 c3s code3 1k
Rc4 c4s code4 1k
Rc5 c5s code5 1k

* macro with COMP loaded by a logic input
xdut vdd vstim 0 iref vcref code0 code1 code2 code3 code4 code5
+ wake cath anod seg0 seg1 seg2 seg3 e1 e2 comp onastim
Ccomp comp 0 20f

* one pulse of the sequencer's table, written as edges
Vwake wakes 0 pwl(0 0 5u 0 5.005u {vdd} 280u {vdd} 280.005u 0)
Vcath caths 0 pwl(0 0 15u 0 15.005u {vdd} 65u {vdd} 65.005u 0)
Vanod anods 0 pwl(0 0 75u 0 75.005u {vdd} 275u {vdd} 275.005u 0)
Vsega sega  0 pwl(0 0 5u 0 5.005u {vdd} 280u {vdd} 280.005u 0)
Vsegb segb  0 pwl(0 0 5u 0 5.005u {vdd} 70u {vdd} 70.005u 0)
Rwake wakes wake 1k
Rcath caths cath 1k
Ranod anods anod 1k
Rseg0 sega  seg0 1k
Rseg1 segb  seg1 1k
Rseg2 segb  seg2 1k
Rseg3 segb  seg3 1k

* ------------------------------------------------------------------------------
* Electrode
* ------------------------------------------------------------------------------
.include $ROOT/benches/common/electrode.spi

* A charge tolerance of 10 fC: at 1 fC the step collapsed where WAKE falls
* and the electrode floats behind the open bridge (ss_hot, with the antenna
* diodes on the enable lines), while 10 fC moves the figure by 0.0001 points.
.options reltol=1e-4 abstol=1e-13 chgtol=1e-14
.save i(vie) v(code5) v(xdut.sink)

.control
set num_threads=1
tran 100n 300u
meas tran qc integ i(vie) from=5u to=70u
meas tran qa integ i(vie) from=70u to=300u
meas tran c5 find v(code5) at=100u
meas tran sc find v(xdut.sink) at=40u
meas tran sa find v(xdut.sink) at=175u
if ( qc > 0 )
  let q_cath_nC = qc*1e9
  let q_anod_nC = -qa*1e9
  let imbalance1_pct = 100*(qc + qa)/qc
  let code5_V = c5
  echo "q_cath_nC = $&q_cath_nC"
  echo "q_anod_nC = $&q_anod_nC"
  echo "imbalance1_pct = $&imbalance1_pct"
  echo "code5_V = $&code5_V"

* SINK halfway through each phase against the core mismatch bench's levels
  let sink_cath_V = sc
  let sink_anod_V = sa
  let level_cath_mV = 1000*(sc - vcath)
  let level_anod_mV = 1000*(sa - vanod)
  echo "sink_cath_V = $&sink_cath_V"
  echo "sink_anod_V = $&sink_anod_V"
  echo "level_cath_mV = $&level_cath_mV"
  echo "level_anod_mV = $&level_anod_mV"
else
  echo "no cathodic charge"
end
rusage time
.endc
.end
