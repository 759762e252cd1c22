* dev_h1_wake  sink current settling after a sleep, core level
* ------------------------------------------------------------------------------
* dev_h1_wake.sp  Core wake-up with SINK held at 2.5 V
* ------------------------------------------------------------------------------

.include $ROOT/spice/ona_core.spice

.param code = 63

* ------------------------------------------------------------------------------
* Supplies, reference and wake lines through 1 kOhm with 5 ns edges
* ------------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Iref iref 0 1.6u
Rref iref 0 100meg

* active from 1 us to 30 us, asleep for 25 us, awake again at 55 us
Vwk  wks  0 pwl(0 0 1u 0 1.005u {vdd} 30u {vdd} 30.005u 0 55u 0 55.005u {vdd})
Vwkb wkbs 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 30u 0 30.005u {vdd} 55u {vdd} 55.005u 0)
Rwk  wks  wk  1k
Rwkb wkbs wkb 1k

* ------------------------------------------------------------------------------
* Code on the active-low bit lines, all high while asleep
* ------------------------------------------------------------------------------
.param b0 = 'code - 2*floor(code/2)'
.param b1 = 'floor(code/2) - 2*floor(code/4)'
.param b2 = 'floor(code/4) - 2*floor(code/8)'
.param b3 = 'floor(code/8) - 2*floor(code/16)'
.param b4 = 'floor(code/16) - 2*floor(code/32)'
.param b5 = 'floor(code/32) - 2*floor(code/64)'
Bd0 db0 0 v = 'b0*v(wkb) + (1-b0)*vdd'
Bd1 db1 0 v = 'b1*v(wkb) + (1-b1)*vdd'
Bd2 db2 0 v = 'b2*v(wkb) + (1-b2)*vdd'
Bd3 db3 0 v = 'b3*v(wkb) + (1-b3)*vdd'
Bd4 db4 0 v = 'b4*v(wkb) + (1-b4)*vdd'
Bd5 db5 0 v = 'b5*v(wkb) + (1-b5)*vdd'

* ------------------------------------------------------------------------------
* Bias, DAC and core, every segment enabled with WAKE
* ------------------------------------------------------------------------------
xbias vdd 0 iref wk wkb vbpc ibn ib0 ib1 ib2 ib3 ibc ona_bias
xdac  vdd 0 iref vbpc db0 db1 db2 db3 db4 db5 idac ona_dac
xcore vdd 0 idac ibn ib0 ib1 ib2 ib3 wk wkb wk wk wk wk wkb wkb wkb wkb
+ sink g0 g1 g2 g3 ona_core
Vibc  ibc  0 0.6

Vhold hold 0 2.5
Rhold hold sink 100

.control
set num_threads=1
tran 10n 80u

* settling of the sink current after the second rise of WK
let half = v(vdd)[0]/2
meas tran twake when v(wk)=$&half rise=2
meas tran ifinal avg i(vhold) from=75u to=80u
let band = abs(i(vhold) - ifinal) - 0.01*abs(ifinal)
meas tran tlast when band=0 cross=last from=$&twake
let t_settle_us = (tlast - twake)*1e6
let i_final_uA = -ifinal*1e6
echo "t_settle_us = $&t_settle_us"
echo "i_final_uA = $&i_final_uA"

* held segment gate, before sleep and at its end
meas tran vgactive find v(xcore.xsink.vg) at=29.9u
meas tran vgsleep find v(xcore.xsink.vg) at=54.9u
let vg_drop_mV = (vgactive - vgsleep)*1e3
echo "vg_drop_mV = $&vg_drop_mV"
.endc
.end
