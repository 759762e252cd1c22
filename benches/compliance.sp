* compliance  flag rise and fall as the output loses and regains headroom
* ------------------------------------------------------------------------------
* compliance.sp  Compliance flag delay in the cathodic phase
* ------------------------------------------------------------------------------

.include $ROOT/spice/onastim.spice

.param code = 63

* ------------------------------------------------------------------------------
* Bench and logic inputs through 1 kOhm with 5 ns edges
* ------------------------------------------------------------------------------
.param iref = 1.6u
.include $ROOT/benches/common/supplies.spi

* awake from 1 us, cathodic from 10 us
Vwake wakes 0 pwl(0 0 1u 0 1.005u {vdd})
Vcath caths 0 pwl(0 0 10u 0 10.005u {vdd})
Vseg  segs  0 {vdd}
Rwake wakes wake 1k
Rcath caths cath 1k
Ranod 0     anod 1k
Rseg0 segs  seg0 1k
Rseg1 segs  seg1 1k
Rseg2 segs  seg2 1k
Rseg3 segs  seg3 1k

* ------------------------------------------------------------------------------
* Output through 100 Ohm: 2.5 V, then vlow from 25 us to 40 us, so the sink
* loses its headroom and regains it
* ------------------------------------------------------------------------------
.param vlow = 0.2
Vhold hold 0 pwl(0 2.5 25u 2.5 25.1u {vlow} 40u {vlow} 40.1u 2.5)
Rhold hold e1 100
Re2   e2   0 1G

.save v(comp) v(hold) v(vdd)

.control
set num_threads=1
tran 20n 60u
let half = v(vdd)[0]/2
meas tran hbefore max v(comp) from=12u to=25u
meas tran hafter  max v(comp) from=50u to=60u
meas tran trise when v(comp)=$&half rise=1 from=25u
meas tran tfall when v(comp)=$&half fall=1 from=40u
let comp_false = (hbefore gt half) + (hafter gt half)
let comp_rise_us = trise*1e6 - 25.1
let comp_fall_us = tfall*1e6 - 40.1
echo "comp_false = $&comp_false"
echo "comp_rise_us = $&comp_rise_us"
echo "comp_fall_us = $&comp_fall_us"
rusage time
.endc
.end
