* cathodic  one cathodic phase at code 63, current, droop and operating point
* ------------------------------------------------------------------------------
* cathodic.sp  Cathodic current, droop and cascode gate margins
* ------------------------------------------------------------------------------

.include $ROOT/spice/onastim.spice

.param code = 63

* ------------------------------------------------------------------------------
* Bench and logic inputs through 1 kOhm with 5 ns edges
* ------------------------------------------------------------------------------
.param iref = 1.6u
.include $ROOT/benches/common/supplies.spi

* WAKE at 2 us, CATH from 12 us to 62 us
Vwake wakes 0 pwl(0 0 2u 0 2.005u {vdd})
Vcath caths 0 pwl(0 0 12u 0 12.005u {vdd} 62u {vdd} 62.005u 0)
Vseg  segs  0 pwl(0 0 1u 0 1.005u {vdd})
Rwake wakes wake 1k
Rcath caths cath 1k
Ranod 0     anod 1k
Rseg0 segs  seg0 1k
Rseg1 segs  seg1 1k
Rseg2 segs  seg2 1k
Rseg3 segs  seg3 1k

* ------------------------------------------------------------------------------
* Electrode
* ------------------------------------------------------------------------------
Vie  e2 ne 0
Re   ne nc 6k
Ce   nc e1 7n
* 10 GOhm paths give the electrode a defined operating point
Rcl  nc e1 10G
Re1  e1 0  10G

.save i(vie) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.xcore.vrefd)
+ v(xdut.sink) v(vcref)

.control
set num_threads=1
* A 50 ns step cap takes half the points of the 20 ns print step, and the
* droop moves by 0.0001 percentage points (tt).
tran 20n 66u 0 50n
meas tran iavg  avg i(vie) from=12u to=62u
meas tran ifirst find i(vie) at=13u
meas tran ilast  find i(vie) at=61.9u
meas tran g0 find v(xdut.g0) at=60u
meas tran g1 find v(xdut.g1) at=60u
meas tran g2 find v(xdut.g2) at=60u
meas tran g3 find v(xdut.g3) at=60u
meas tran vrefd find v(xdut.xcore.vrefd) at=60u
meas tran vsink find v(xdut.sink) at=60u
meas tran vcr find v(vcref) at=60u
if ( iavg > 0 )
  let i_cath_uA = iavg*1e6
  let droop_pct = 100*abs(ilast - ifirst)/ifirst
  compose gv values $&g0 $&g1 $&g2 $&g3
  let gmax = vecmax(gv)
  let g_margin_140_mV = (1.40 - gmax)*1000
  let g_margin_vcref_mV = (vcr - gmax)*1000
  let vrefd_V = vrefd
  let sink_V = vsink
  echo "i_cath_uA = $&i_cath_uA"
  echo "droop_pct = $&droop_pct"
  echo "g_max_V = $&gmax"
  echo "g_margin_140_mV = $&g_margin_140_mV"
  echo "g_margin_vcref_mV = $&g_margin_vcref_mV"
  echo "vrefd_V = $&vrefd_V"
  echo "sink_V = $&sink_V"
else
  echo "no cathodic current"
end
rusage time
.endc
.end
