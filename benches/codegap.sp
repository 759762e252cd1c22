* codegap  CODE changed in the interphase gap of one pulse
* ------------------------------------------------------------------------------
* codegap.sp  Code latch holds both phases of a pulse at one code
* ------------------------------------------------------------------------------

.include $ROOT/spice/onastim.spice

.param code = 63

* ------------------------------------------------------------------------------
* Bench, code pins at 63 from the start
* ------------------------------------------------------------------------------
.param iref = 1.6u
.include $ROOT/benches/common/supplies.spi

* The host pulls CODE5 low at 70 us, in the interphase gap, so the pins read 31
Vhost host 0 pwl(0 0 70u 0 70.005u 1)
Shost code5 0 host 0 hostsw
.model hostsw sw vt=0.5 vh=0.1 ron=1 roff=1e12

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

* a charge tolerance of 1 fC, as in the channel bench
.options reltol=1e-4 abstol=1e-13 chgtol=1e-15
.save i(vie) v(code5)

.control
set num_threads=1
tran 100n 300u
meas tran qc integ i(vie) from=5u to=70u
meas tran qa integ i(vie) from=70u to=300u
meas tran c5 find v(code5) at=100u
if ( qc > 0 )
  let q_cath_nC = qc*1e9
  let q_anod_nC = -qa*1e9
  let imbalance1_pct = 100*(qc + qa)/qc
  let code5_V = c5
  echo "q_cath_nC = $&q_cath_nC"
  echo "q_anod_nC = $&q_anod_nC"
  echo "imbalance1_pct = $&imbalance1_pct"
  echo "code5_V = $&code5_V"
else
  echo "no cathodic charge"
end
rusage time
.endc
.end
