* model_dac  DAC bit currents into the core's reference branch
* ------------------------------------------------------------------------------
* dac.sp  DAC block run of the model bench
* ------------------------------------------------------------------------------

.param code = 0

Vdd   vdd   0 {vdd}
Vstim vstim 0 {vstim}
Iref  iref  0 1.6u
Rref  iref  0 1G
Vwk   wk    0 {vdd}
Vwkb  wkb   0 0

.param b0 = 'code - 2*floor(code/2)'
.param b1 = 'floor(code/2) - 2*floor(code/4)'
.param b2 = 'floor(code/4) - 2*floor(code/8)'
.param b3 = 'floor(code/8) - 2*floor(code/16)'
.param b4 = 'floor(code/16) - 2*floor(code/32)'
.param b5 = 'floor(code/32) - 2*floor(code/64)'
Vd0 db0 0 {vdd*(1-b0)}
Vd1 db1 0 {vdd*(1-b1)}
Vd2 db2 0 {vdd*(1-b2)}
Vd3 db3 0 {vdd*(1-b3)}
Vd4 db4 0 {vdd*(1-b4)}
Vd5 db5 0 {vdd*(1-b5)}

* DAC into the core, four segments on, SINK at 2.5 V
xbias vdd 0 iref wk wkb vbpc ibn ib0 ib1 ib2 ib3 ibc ibs ona_bias
xdac  vdd 0 iref vbpc db0 db1 db2 db3 db4 db5 iout ona_dac
Vout  iout idac 0
xshg  vdd vstim 0 ibs wkb shg shc ona_shg
xcore vdd 0 idac ibn ib0 ib1 ib2 ib3 wk wkb wk wk wk wk wkb wkb wkb wkb
+ sink g0 g1 g2 g3 shg ona_core
Vsink sink 0 2.5
Vibc  ibc 0 0.6

.options reltol=1e-5 abstol=1e-15 gmin=1e-15

.control
set num_threads=1
foreach c 0 1 2 4 8 16 32 63
  alterparam code = $c
  reset
  op
  let idac_nA = i(vout)*1e9
  echo "code $c idac_nA = $&idac_nA"
end
rusage time
.endc
.end
