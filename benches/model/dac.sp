* model_dac  DAC bit currents into the core's reference branch
* ------------------------------------------------------------------------------
* dac.sp  DAC block run of the model bench
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies, bench reference and awake controls through 1 kOhm
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vstim vstim 0 {vstim}
Iref  iref  0 1.6u
Rref  iref  0 1G
Vhi   hi    0 {vdd}
Rwk   hi    wk  1k
Rwkb  0     wkb 1k
Vcref vcr   0 1.30
Rcref vcr   vcref 10k

* ------------------------------------------------------------------------------
* Code lines through 1 kOhm, one code a step of the slot source
* ------------------------------------------------------------------------------
* Slots 0 to 6 hold codes 0, 1, 2, 4, 8, 16 and 32, and the DAC's bit inputs
* are active low, so bit b is low in slot b + 1 alone.
Vslot slot 0 0
.func low(bit) 'abs(v(slot) - bit - 1) < 0.5'
Bd0 d0s 0 v = '{vdd}*(1 - low(0))'
Bd1 d1s 0 v = '{vdd}*(1 - low(1))'
Bd2 d2s 0 v = '{vdd}*(1 - low(2))'
Bd3 d3s 0 v = '{vdd}*(1 - low(3))'
Bd4 d4s 0 v = '{vdd}*(1 - low(4))'
Bd5 d5s 0 v = '{vdd}*(1 - low(5))'
Rd0 d0s db0 1k
Rd1 d1s db1 1k
Rd2 d2s db2 1k
Rd3 d3s db3 1k
Rd4 d4s db4 1k
Rd5 d5s db5 1k

* ------------------------------------------------------------------------------
* DAC into the core, four segments on, SINK at 2.5 V, comparator on the bias
* ------------------------------------------------------------------------------
xbias vdd 0 iref wk wkb vbpc ibn ib0 ib1 ib2 ib3 ibc ibs ona_bias
xdac  vdd 0 iref vbpc db0 db1 db2 db3 db4 db5 iout ona_dac
Vout  iout idac 0
xshg  vdd vstim 0 ibs wkb shg shc ona_shg
xcore vdd 0 idac ibn ib0 ib1 ib2 ib3 wk wkb wk wk wk wk wkb wkb wkb wkb
+ sink g0 g1 g2 g3 shg ona_core
xcomp vdd 0 g0 g1 g2 g3 vcref ibc wk wkb comp ona_comp
Ccomp comp 0 20f
Vsink sink 0 2.5

* Newton fails at every code, even from the last code's solution, and each
* operating point ends in gmin stepping, so the first attempt is skipped
* (noopiter). Gmin steps of at most a factor 3 that give up after 20
* iterations take half the iterations of the default steps (factor 10, 50
* iterations), with the same currents to nine digits.
.options reltol=1e-5 abstol=1e-15 gmin=1e-15 noopiter gminfactor=3 itl2=20
.save i(vout)

.control
set num_threads=1
dc vslot 0 6 1
let slot = 0
foreach c 0 1 2 4 8 16 32
  let idac_nA = i(vout)[slot]*1e9
  echo "code $c idac_nA = $&idac_nA"
  let slot = slot + 1
end
rusage time
.endc
.end
