* model_core  core segment currents over SINK, four on and one on
* ------------------------------------------------------------------------------
* core.sp  Core block run of the model bench
* ------------------------------------------------------------------------------

.param vlow  = 0.4
.param vhigh = 4.6
.param tramp = 100u
.csparam tramp = {tramp}
.csparam vdd_level = {vdd}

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

* code 63 into the reference branch
Idac 0 idac 6.3u
Rdac idac 0 1G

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
* Bias, core and the comparator on the cascode gates
* ------------------------------------------------------------------------------
xbias vdd 0 iref wk wkb vbpc ibn ib0 ib1 ib2 ib3 ibc ibs ona_bias
xshg  vdd vstim 0 ibs wkb shg shc ona_shg
xcore vdd 0 idac ibn ib0 ib1 ib2 ib3 wk wkb en0 en1 en2 en3 enb0 enb1 enb2 enb3
+ sink g0 g1 g2 g3 shg ona_core
xcomp vdd 0 g0 g1 g2 g3 vcref ibc wk wkb comp ona_comp
Ccomp comp 0 20f

* SINK ramped up and down: the mean of the two ramps is the static current and
* half their difference the displacement current of the SINK capacitance
Vsink sink 0 pwl(0 {vlow} {tramp} {vhigh} {2*tramp} {vlow})

.save i(vsink) v(sink) v(idac)
* Each operating point ends in gmin stepping, so the first Newton attempt is
* skipped (noopiter), and gmin steps of at most a factor 3 take a quarter fewer
* operating-point iterations than the default factor of 10, with the same gains
* to ten digits.
.options reltol=1e-4 abstol=1e-14 vntol=1e-9 gmin=1e-15 noopiter gminfactor=3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
let tstop = 2*tramp

foreach config 4 0 1 2 3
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
  tran 2u $&tstop 0 2u
  let isink = -i(vsink)
  let vsink = v(sink)
  let vidac = v(idac)
  wrdata core_$config isink vsink vidac
end
rusage time
.endc
.end
