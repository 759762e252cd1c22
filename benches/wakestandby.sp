* wakestandby  sink current settling at the first wake after standby
* ------------------------------------------------------------------------------
* wakestandby.sp  First wake after standby, reference and WAKE raised together
* ------------------------------------------------------------------------------

.include $ROOT/spice/onastim.spice

.param code = 63
.param iref = 1.6u

* ------------------------------------------------------------------------------
* Bench supplies, code pins and the reference, off in standby until 20 us
* ------------------------------------------------------------------------------
.include $ROOT/benches/common/supplies.spi
Istandby iref 0 pwl(0 {-iref} 20u {-iref} 20.1u 0)

Vwake wakes 0 pwl(0 0 20u 0 20.005u {vdd})
Vcath caths 0 {vdd}
Vseg  segs  0 {vdd}
Rwake wakes wake 1k
Rcath caths cath 1k
Ranod 0     anod 1k
Rseg0 segs  seg0 1k
Rseg1 segs  seg1 1k
Rseg2 segs  seg2 1k
Rseg3 segs  seg3 1k

Vhold hold 0 2.5
Rhold hold e1 100
Re2   e2   0 1G

.save i(vhold) v(wake) v(vdd)

.control
set num_threads=1
tran 20n 60u
let half = v(vdd)[0]/2
meas tran twake when v(wake)=$&half rise=1
meas tran ifinal avg i(vhold) from=55u to=60u
let isink = i(vhold)
let band = abs(isink - ifinal) - 0.01*abs(ifinal)
let outside = (band gt 0) * (time gt twake)
let tlast = vecmax(time * outside)
if ( abs(ifinal) > 0 )
  let t_settle_us = (tlast - twake)*1e6
  let i_final_uA = abs(ifinal)*1e6
  echo "t_settle_us = $&t_settle_us"
  echo "i_final_uA = $&i_final_uA"
else
  echo "no sink current"
end
set wr_singlescale
set wr_vecnames
wrdata wakestandby.dat isink
rusage time
.endc
.end
