* loop  phase margin of each segment regulation loop
* ------------------------------------------------------------------------------
* loop.sp  Segment loop gain broken at each cascode gate
* ------------------------------------------------------------------------------

* Sink and op-amp schematics, because the drawn core joins each op-amp to its
* cascode gate inside and leaves no place to break the loop
.include $ROOT/build/xschem/ona_sink.spice
.include $ROOT/build/xschem/ona_ota.spice

.param code = 63

* ------------------------------------------------------------------------------
* Supplies, reference and awake controls through 1 kOhm
* ------------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vstim vstim 0 {vstim}
Iref iref 0 1.6u
Rref iref 0 100meg
Vhi  hi   0 {vdd}
Rwk  hi   wk  1k
Rwkb 0    wkb 1k
Ren  hi   en  1k
Renb 0    enb 1k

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
* Bias, DAC, sink and the four op-amps
* ------------------------------------------------------------------------------
xbias vdd 0 iref wk wkb vbpc ibn ib0 ib1 ib2 ib3 ibc ibs ona_bias
xdac  vdd 0 iref vbpc db0 db1 db2 db3 db4 db5 idac ona_dac
xsink vdd 0 idac ibn wk wkb vrefd d0 d1 d2 d3 g0 g1 g2 g3 sink shg ona_sink
xshg  vdd vstim 0 ibs wkb shg shc ona_shg
xota0 vdd 0 d0 vrefd o0 ib0 en enb ona_ota
xota1 vdd 0 d1 vrefd o1 ib1 en enb ona_ota
xota2 vdd 0 d2 vrefd o2 ib2 en enb ona_ota
xota3 vdd 0 d3 vrefd o3 ib3 en enb ona_ota

* Wire loads taken from the capacitance extraction of the drawn core, since
* these schematics carry none
Cx_d0 d0 0 119.1f
Cx_d1 d1 0 118.9f
Cx_d2 d2 0 108.2f
Cx_d3 d3 0 130.1f
Cx_g0 g0 0 90.6f
Cx_g1 g1 0 93.6f
Cx_g2 g2 0 87.4f
Cx_g3 g3 0 95.7f
Cx_vrefd vrefd 0 111.9f

* compliance comparator on the cascode gates, as in the macro
Vcref vcr 0 1.30
Rcref vcr vcref 10k
xcomp vdd 0 g0 g1 g2 g3 vcref ibc wk wkb comp ona_comp
Ccomp comp 0 20f

* cathodic state, SINK held where MS1 leaves it
Vsink sink 0 2.5

* ------------------------------------------------------------------------------
* Loop probes at each cascode gate (series voltage and shunt current)
* ------------------------------------------------------------------------------
Vp0 o0 g0 dc 0 ac 0
Vp1 o1 g1 dc 0 ac 0
Vp2 o2 g2 dc 0 ac 0
Vp3 o3 g3 dc 0 ac 0
Ip0 0  o0 dc 0 ac 0
Ip1 0  o1 dc 0 ac 0
Ip2 0  o2 dc 0 ac 0
Ip3 0  o3 dc 0 ac 0

.control
set num_threads=1
op

* Each loop takes two runs, voltage then current injection, and the return
* ratio follows from the probe's voltage and current in both (Tian's method).
foreach seg 0 1 2 3
  alter vp$seg acmag = 1
  ac dec 20 10 1g
  set vrun = $curplot
  alter vp$seg acmag = 0
  alter ip$seg acmag = 1
  ac dec 20 10 1g
  set irun = $curplot
  alter ip$seg acmag = 0

  let iv = {$vrun}.i(vp$seg)
  let vv = {$vrun}.v(o$seg)
  let ii = {$irun}.i(vp$seg)
  let vi = {$irun}.v(o$seg)
  let tian = 2*(iv*vi - vv*ii) + vv + ii
  let gain = 1/(1/tian - 1)
  let mag = abs(gain)
  let phase = cph(gain)*180/pi
  let f = real(frequency)

* first crossing of unity gain from above, interpolated on a log scale
  let n = length(mag)
  let found = 0
  let k = 1
  if mag[0] > 1
    while k < n
      if found = 0
        if mag[k] < 1
          let a = ln(mag[k-1])/(ln(mag[k-1]) - ln(mag[k]))
          let ugf = f[k-1]*exp(a*ln(f[k]/f[k-1]))
          let pm = 180 + phase[k-1] + a*(phase[k] - phase[k-1])
          let found = 1
        end
      end
      let k = k + 1
    end
  end

  if found = 1
    let ugf_MHz = ugf/1e6
    let pm_deg = pm
    echo "segment $seg"
    echo "pm_deg = $&pm_deg"
    echo "ugf_MHz = $&ugf_MHz"
  else
    echo "segment $seg has no unity-gain crossing"
  end
end
rusage time
.endc
.end
