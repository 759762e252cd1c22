* coremm  segment currents, output resistance and op-amp offsets of the core
* ------------------------------------------------------------------------------
* coremm.sp  Core segment gains under mismatch, SINK swept
* ------------------------------------------------------------------------------

* SINK halfway through each phase at tt, code 63, which the code-latch bench
* checks against its own pulse at every run
.include $ROOT/benches/sink_levels.spi

.param vlow  = 0.5
.param vhigh = 4
.param span  = 0.1

* The operating point of the core does not converge from one DC sweep point to
* the next (the op-amps' Newton steps oscillate and every point falls back on
* gmin stepping), so SINK is ramped up and down in a transient instead. The
* mean of the two ramps cancels the displacement current.
.param tramp = 100u
.func tup(v) 'tramp*(v - vlow)/(vhigh - vlow)'
.func tdown(v) '2*tramp - tup(v)'

.csparam vcath = {vcath}
.csparam vanod = {vanod}
.csparam vlow = {vlow}
.csparam vhigh = {vhigh}
.csparam span = {span}
.csparam tramp = {tramp}
.csparam vdd_level = {vdd}

* ------------------------------------------------------------------------------
* Supplies, bench reference and awake controls through 1 kOhm
* ------------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vstim vstim 0 {vstim}
Iref iref 0 1.6u
Rref iref 0 1G
Vhi  hi   0 {vdd}
Rwk  hi   wk  1k
Rwkb 0    wkb 1k

* code 63 into the reference branch
Idac 0 idac 6.3u
Rdac idac 0 1G

* segment enables, set for each ramp
Ven0  en0s  0 {vdd}
Ven1  en1s  0 {vdd}
Ven2  en2s  0 {vdd}
Ven3  en3s  0 {vdd}
Venb0 enb0s 0 0
Venb1 enb1s 0 0
Venb2 enb2s 0 0
Venb3 enb3s 0 0
Ren0  en0s  en0  1k
Ren1  en1s  en1  1k
Ren2  en2s  en2  1k
Ren3  en3s  en3  1k
Renb0 enb0s enb0 1k
Renb1 enb1s enb1 1k
Renb2 enb2s enb2 1k
Renb3 enb3s enb3 1k

* ------------------------------------------------------------------------------
* Bias and core
* ------------------------------------------------------------------------------
xbias vdd 0 iref wk wkb vbpc ibn ib0 ib1 ib2 ib3 ibc ibs ona_bias
xshg  vdd vstim 0 ibs wkb shg shc ona_shg
xcore vdd 0 idac ibn ib0 ib1 ib2 ib3 wk wkb en0 en1 en2 en3 enb0 enb1 enb2 enb3
+ sink g0 g1 g2 g3 shg ona_core

* compliance comparator on the cascode gates, as in the macro
Vcref vcr 0 1.30
Rcref vcr vcref 10k
xcomp vdd 0 g0 g1 g2 g3 vcref ibc wk wkb comp ona_comp
Ccomp comp 0 20f

* ------------------------------------------------------------------------------
* SINK ramped from the clamp level to 4 V and back, with breakpoints at the
* phase levels and a span either side of each
* ------------------------------------------------------------------------------
Vsink sink 0 pwl(0 {vlow}
+ {tup(vanod - span)} {vanod - span} {tup(vanod)} {vanod} {tup(vanod + span)} {vanod + span}
+ {tup(vcath - span)} {vcath - span} {tup(vcath)} {vcath} {tup(vcath + span)} {vcath + span}
+ {tramp} {vhigh}
+ {tdown(vcath + span)} {vcath + span} {tdown(vcath)} {vcath} {tdown(vcath - span)} {vcath - span}
+ {tdown(vanod + span)} {vanod + span} {tdown(vanod)} {vanod} {tdown(vanod - span)} {vanod - span}
+ {2*tramp} {vlow})

.save i(vsink) v(sink) v(xcore.d0) v(xcore.d1) v(xcore.d2) v(xcore.d3) v(xcore.vrefd)

* The tolerances hold the segment currents to about 1 ppm. The default gmin
* alone would move the sink current by 8 ppm.
.options reltol=1e-4 abstol=1e-14 vntol=1e-9 gmin=1e-15

.control
set num_threads=1

* levels: anodic less span, anodic, anodic plus span, the same for cathodic
compose levels values $&vanod $&vanod $&vanod $&vcath $&vcath $&vcath
let levels[0] = vanod - span
let levels[2] = vanod + span
let levels[3] = vcath - span
let levels[5] = vcath + span
let four = vector(6)
let one = vector(24)
let offset = vector(4)
let good = 1
let tstop = 2*tramp

foreach config 4 0 1 2 3

* enables
  if $config = 4
    foreach seg 0 1 2 3
      alter ven$seg dc = $&vdd_level
      alter venb$seg dc = 0
    end
  else
    foreach seg 0 1 2 3
      alter ven$seg dc = 0
      alter venb$seg dc = $&vdd_level
    end
    alter ven$config dc = $&vdd_level
    alter venb$config dc = 0
  end

  tran 1u $&tstop 0 10u
  let isink = -i(vsink)
  let level = v(sink)
  let drain0 = v(xcore.d0) - v(xcore.vrefd)
  let drain1 = v(xcore.d1) - v(xcore.vrefd)
  let drain2 = v(xcore.d2) - v(xcore.vrefd)
  let drain3 = v(xcore.d3) - v(xcore.vrefd)
  set run = $curplot
  setplot const

* mean of the two ramps at each level, taken on the breakpoints themselves
  let index = 0
  while index < 6
    let volts = levels[index]
    let rise = tramp*(volts - vlow)/(vhigh - vlow)
    let fall = 2*tramp - rise
    let up = abs({$run}.time - rise) lt 1e-12
    let down = abs({$run}.time - fall) lt 1e-12
    if vecmax(up) < 1 | vecmax(down) < 1
      let good = 0
      echo "configuration $config: no time point at level $&volts"
    else
      let value = (mean(up*{$run}.isink)/mean(up) + mean(down*{$run}.isink)/mean(down))/2
      let reached = (mean(up*{$run}.level)/mean(up) + mean(down*{$run}.level)/mean(down))/2
      if abs(reached - volts) > 1e-6
        let good = 0
        echo "configuration $config: SINK at $&reached, not $&volts"
      end
      if $config = 4
        let four[index] = value
        if index = 4
          foreach seg 0 1 2 3
            let offset[$seg] = (mean(up*{$run}.drain$seg)/mean(up) + mean(down*{$run}.drain$seg)/mean(down))/2
          end
        end
      else
        let one[6*$config + index] = value
      end
    end
    let index = index + 1
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if good = 1
  let i4_cath_uA = four[4]*1e6
  let i4_anod_uA = four[1]*1e6
  echo "i4_cath_uA = $&i4_cath_uA"
  echo "i4_anod_uA = $&i4_anod_uA"

* single-pulse share: anodic charge of one pulse over its cathodic charge
  let anodic_sum = 0
  foreach seg 0 1 2 3
    let base = 6*$seg
    let i1_cath_uA = one[base + 4]*1e6
    let i1_anod_uA = one[base + 1]*1e6
    let share = 4*one[base + 1]/four[4]
    let imbalance1_pct = 100*(1 - share)
    let rout_cath_GOhm = 2*span/(one[base + 5] - one[base + 3])/1e9
    let rout_anod_GOhm = 2*span/(one[base + 2] - one[base])/1e9
    let offset_mV = offset[$seg]*1e3
    let anodic_sum = anodic_sum + one[base + 1]
    echo "segment $seg"
    echo "i1_cath_uA = $&i1_cath_uA"
    echo "i1_anod_uA = $&i1_anod_uA"
    echo "share$seg = $&share"
    echo "imbalance1_pct = $&imbalance1_pct"
    echo "rout_cath_GOhm = $&rout_cath_GOhm"
    echo "rout_anod_GOhm = $&rout_anod_GOhm"
    echo "offset_mV = $&offset_mV"
  end

  let imbalance4_pct = 100*(four[4] - anodic_sum)/four[4]
  echo "imbalance4_pct = $&imbalance4_pct"
else
  echo "no figures: a ramp missed its levels"
end
rusage time
.endc
.end
