* wakelong  sink current settling after a sleep of one second
* ------------------------------------------------------------------------------
* wakelong.sp  Wake-up after a long sleep, output held at 2.5 V
* ------------------------------------------------------------------------------

.include $ROOT/spice/onastim.spice

.param code = 63

* ------------------------------------------------------------------------------
* Bench and logic inputs through 1 kOhm with 5 ns edges
* ------------------------------------------------------------------------------
.param iref = 1.6u
.include $ROOT/benches/common/supplies.spi

* active from 1 us to 30 us, asleep for one second, WAKE rising at 1.00003 s
.param twake = 1.00003
Vwake wakes 0 pwl(0 0 1u 0 1.005u {vdd} 30u {vdd} 30.005u 0 {twake} 0 {twake+5n} {vdd})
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
* The 1 ms step cap serves the sleep. A tick from WAKE on, with corners 50 ns
* to 150 ns apart, caps the step near the wake, because steps of
* 0.5 us after the wake let the solver flip the code latch in ona_ctrl (code 1
* came back as 0 or 63 at ss_cold, tt and ff_hot).
Vtick tick 0 pulse(0 1 {twake} 50n 50n 1n 200n)
Rtick tick 0 1meg

Vhold hold 0 2.5
Rhold hold e1 100
Re2   e2   0 1G

.save i(vhold) v(wake) v(vdd)

.control
set num_threads=1
tran 100n 1.000055 0 1m
let half = v(vdd)[0]/2
meas tran twake when v(wake)=$&half rise=2
* mean over the last 5 us from the points themselves, because meas windows lose
* their resolution a second into the run
let last = time gt 1.00005
let ifinal = mean(i(vhold)*last)/mean(last)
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
