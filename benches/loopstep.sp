* loopstep  step response of each segment loop on the drawn core
* ------------------------------------------------------------------------------
* loopstep.sp  Segment loop overshoot on the extracted core
* ------------------------------------------------------------------------------

.param code = 63

* A current step into each mirror drain in turn, 1% of a segment's current.
* The loop hands the step to its cascode, and the cascode gate follows the
* closed-loop response of that loop.
.param delta = 'code*0.6u*0.01'
.param tstep = 5u
.param tsettle = 0.5u
.csparam delta = {delta}
.csparam tstep = {tstep}
.csparam tsettle = {tsettle}

* ------------------------------------------------------------------------------
* Supplies, bench reference, awake controls and segment enables through 1 kOhm
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vstim vstim 0 {vstim}
Iref  iref  0 1.6u
Rref  iref  0 1G
Vhi   hi    0 {vdd}
Rwk   hi    wk   1k
Rwkb  0     wkb  1k
Ren0  hi    en0  1k
Ren1  hi    en1  1k
Ren2  hi    en2  1k
Ren3  hi    en3  1k
Renb0 0     enb0 1k
Renb1 0     enb1 1k
Renb2 0     enb2 1k
Renb3 0     enb3 1k

* ------------------------------------------------------------------------------
* Code on the active-low bit lines through 1 kOhm
* ------------------------------------------------------------------------------
.param b0 = 'code - 2*floor(code/2)'
.param b1 = 'floor(code/2) - 2*floor(code/4)'
.param b2 = 'floor(code/4) - 2*floor(code/8)'
.param b3 = 'floor(code/8) - 2*floor(code/16)'
.param b4 = 'floor(code/16) - 2*floor(code/32)'
.param b5 = 'floor(code/32) - 2*floor(code/64)'
Vd0 db0s 0 {vdd*(1-b0)}
Vd1 db1s 0 {vdd*(1-b1)}
Vd2 db2s 0 {vdd*(1-b2)}
Vd3 db3s 0 {vdd*(1-b3)}
Vd4 db4s 0 {vdd*(1-b4)}
Vd5 db5s 0 {vdd*(1-b5)}
Rd0 db0s db0 1k
Rd1 db1s db1 1k
Rd2 db2s db2 1k
Rd3 db3s db3 1k
Rd4 db4s db4 1k
Rd5 db5s db5 1k

* ------------------------------------------------------------------------------
* Bias, DAC, shield gate, core and the comparator on the cascode gates
* ------------------------------------------------------------------------------
xbias vdd 0 iref wk wkb vbpc ibn ib0 ib1 ib2 ib3 ibc ibs ona_bias
xdac  vdd 0 iref vbpc db0 db1 db2 db3 db4 db5 idac ona_dac
xshg  vdd vstim 0 ibs wkb shg shc ona_shg
xcore vdd 0 idac ibn ib0 ib1 ib2 ib3 wk wkb en0 en1 en2 en3 enb0 enb1 enb2 enb3
+ sink g0 g1 g2 g3 shg ona_core
Vcref vcr 0 1.30
Rcref vcr vcref 10k
xcomp vdd 0 g0 g1 g2 g3 vcref ibc wk wkb comp ona_comp
Ccomp comp 0 20f

* cathodic state, SINK held where MS1 leaves it
Vsink sink 0 2.5

* ------------------------------------------------------------------------------
* Steps into the labelled mirror drains of the extraction, one segment at a time
* ------------------------------------------------------------------------------
Istep0 0 xcore.d0 pwl(0 0 {1*tstep} 0 {1*tstep + 5n} {delta})
Istep1 0 xcore.d1 pwl(0 0 {2*tstep} 0 {2*tstep + 5n} {delta})
Istep2 0 xcore.d2 pwl(0 0 {3*tstep} 0 {3*tstep + 5n} {delta})
Istep3 0 xcore.d3 pwl(0 0 {4*tstep} 0 {4*tstep + 5n} {delta})

.save v(g0) v(g1) v(g2) v(g3)
.options reltol=1e-4 abstol=1e-14 vntol=1e-9

.control
set num_threads=1
let tstop = 5*tstep
tran 2n $&tstop 0 10n

* Each gate before its step, at the end of its window and at its extreme,
* under names of its own, because a failed measure keeps its old value. The
* figures start invalid and are printed only when all four loops moved their
* gate by 0.1 mV or more.
let overshoot = vector(4)*0 - 1
let swing = vector(4)*0
foreach seg 0 1 2 3
  let start = (1 + $seg)*tstep
  let stop = start + tstep
  let before = start - tsettle
  let late = stop - tsettle
  let last = stop - 1n
  meas tran init$seg avg v(g$seg) from=$&before to=$&start
  meas tran final$seg avg v(g$seg) from=$&late to=$&last
  meas tran low$seg min v(g$seg) from=$&start to=$&last
  meas tran high$seg max v(g$seg) from=$&start to=$&last
  let swing[$seg] = final$seg - init$seg
  if final$seg < init$seg
    let overshoot[$seg] = 100*(final$seg - low$seg)/(init$seg - final$seg)
  else
    let overshoot[$seg] = 100*(high$seg - final$seg)/(final$seg - init$seg)
  end
end

if vecmin(overshoot) >= 0 & vecmin(abs(swing)) >= 1e-4
  foreach seg 0 1 2 3
    let step_mV = swing[$seg]*1e3
    let overshoot_pct = overshoot[$seg]
    echo "segment $seg"
    echo "step_mV = $&step_mV"
    echo "overshoot_pct = $&overshoot_pct"
  end
else
  echo "no figures: a loop gave no step or no measure"
end
rusage time
.endc
.end
