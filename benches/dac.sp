* dac  DAC linearity into the sink reference branch, 64 codes
* ------------------------------------------------------------------------------
* dac.sp  DAC differential and integral nonlinearity
* ------------------------------------------------------------------------------

* The sink's schematic with its cascode gates at VSS, so the DAC feeds the
* reference branch alone
.include $ROOT/build/xschem/ona_sink.spice
.include $ROOT/build/xschem/ona_ota.spice


* ------------------------------------------------------------------------------
* Supplies, reference and awake bias through 1 kOhm
* ------------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Iref iref 0 1.6u
Rref iref 0 1G
Vhi  hi   0 {vdd}
Rwk  hi   wk  1k
Rwkb 0    wkb 1k

* ------------------------------------------------------------------------------
* Bias, DAC with active-low bit lines through 1 kOhm, reference branch of the sink
* ------------------------------------------------------------------------------
* The code is a swept voltage, so one DC sweep walks the 64 codes and each
* point starts from the last one instead of a fresh operating point.
Vcode ncode 0 0
Bd0 db0s 0 v = 'vdd*(1 - (floor(floor(v(ncode) + 0.5)/1) - 2*floor(floor(v(ncode) + 0.5)/2)))'
Bd1 db1s 0 v = 'vdd*(1 - (floor(floor(v(ncode) + 0.5)/2) - 2*floor(floor(v(ncode) + 0.5)/4)))'
Bd2 db2s 0 v = 'vdd*(1 - (floor(floor(v(ncode) + 0.5)/4) - 2*floor(floor(v(ncode) + 0.5)/8)))'
Bd3 db3s 0 v = 'vdd*(1 - (floor(floor(v(ncode) + 0.5)/8) - 2*floor(floor(v(ncode) + 0.5)/16)))'
Bd4 db4s 0 v = 'vdd*(1 - (floor(floor(v(ncode) + 0.5)/16) - 2*floor(floor(v(ncode) + 0.5)/32)))'
Bd5 db5s 0 v = 'vdd*(1 - (floor(floor(v(ncode) + 0.5)/32) - 2*floor(floor(v(ncode) + 0.5)/64)))'
Rd0 db0s db0 1k
Rd1 db1s db1 1k
Rd2 db2s db2 1k
Rd3 db3s db3 1k
Rd4 db4s db4 1k
Rd5 db5s db5 1k

xbias vdd 0 iref wk wkb vbpc ibn ib0 ib1 ib2 ib3 ibc ibs ona_bias
xdac  vdd 0 iref vbpc db0 db1 db2 db3 db4 db5 iout ona_dac
Vout  iout idac 0
xsink vdd 0 idac ibn wk wkb vrefd d0 d1 d2 d3 0 0 0 0 sink wk ona_sink
Vsink sink 0 2.5

* Bias loads: the four op-amps, awake on the mirror drains with their outputs
* left open (the sink's cascode gates are held at VSS here), the comparator
* and the shield gate level
xota0 vdd 0 d0 vrefd g0 ib0 wk wkb ona_ota
xota1 vdd 0 d1 vrefd g1 ib1 wk wkb ona_ota
xota2 vdd 0 d2 vrefd g2 ib2 wk wkb ona_ota
xota3 vdd 0 d3 vrefd g3 ib3 wk wkb ona_ota
Vcref vcr 0 1.30
Rcref vcr vcref 10k
xcomp vdd 0 0 0 0 0 vcref ibc wk wkb comp ona_comp
Vstim vstim 0 {vstim}
xshg  vdd vstim 0 ibs wkb shg shc ona_shg

.control
set num_threads=1
dc Vcode 0 63 1
let icode = i(vout)
let lsb = (icode[63] - icode[0])/63
let dnl = vector(63)
let inl = vector(64)
let k = 1
while k < 64
  let dnl[k-1] = (icode[k] - icode[k-1])/lsb - 1
  let inl[k] = (icode[k] - icode[0])/lsb - k
  let k = k + 1
end
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
let lsb_nA = lsb*1e9
echo "lsb_nA = $&lsb_nA"
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
rusage time
.endc
.end
