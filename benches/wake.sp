* wake  sink current settling after a sleep that follows an active period
* ------------------------------------------------------------------------------
* wake.sp  Wake-up time of the sink current, output held at 2.5 V
* ------------------------------------------------------------------------------

.include $ROOT/spice/onastim.spice

.param code = 63

* ------------------------------------------------------------------------------
* Bench and logic inputs through 1 kOhm with 5 ns edges
* ------------------------------------------------------------------------------
.param iref = 1.6u
.include $ROOT/benches/common/supplies.spi

* active from 1 us to 30 us, asleep for 25 us, WAKE rising at 55 us
Vwake wakes 0 pwl(0 0 1u 0 1.005u {vdd} 30u {vdd} 30.005u 0 55u 0 55.005u {vdd})
Vcath caths 0 {vdd}
Vseg  segs  0 {vdd}
Rwake wakes wake 1k
Rcath caths cath 1k
Ranod 0     anod 1k
Rseg0 segs  seg0 1k
Rseg1 segs  seg1 1k
Rseg2 segs  seg2 1k
Rseg3 segs  seg3 1k

* ------------------------------------------------------------------------------
* Output held at 2.5 V through 100 Ohm, return terminal left on 1 GOhm
* ------------------------------------------------------------------------------
Vhold hold 0 2.5
Rhold hold e1 100
Re2   e2   0 1G

.save i(vhold) v(wake) v(vdd)

.control
set num_threads=1
tran 20n 80u
let half = v(vdd)[0]/2
meas tran twake when v(wake)=$&half rise=2
meas tran ifinal avg i(vhold) from=75u to=80u
let isink = i(vhold)
let band = abs(isink - ifinal) - 0.01*abs(ifinal)
* last time point outside the band after WAKE rises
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
rusage time
.endc
.end
