* core  full-scale sink current of the drawn core alone
* ------------------------------------------------------------------------------
* core.sp  Full-scale current of the extracted core
* ------------------------------------------------------------------------------

* shield gate level block, as the macro drives the core
.include $ROOT/build/xschem/ona_shg.spice

* ------------------------------------------------------------------------------
* Supplies and controls through 1 kOhm: enables at 1 us, wake at 2 us
* ------------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vstim vstim 0 {vstim}
Ven  ens  0 pwl(0 0 1u 0 1.005u {vdd})
Venb enbs 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Vwk  wks  0 pwl(0 0 2u 0 2.005u {vdd})
Vwkb wkbs 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
Rwk  wks  wk  1k
Rwkb wkbs wkb 1k
Ren0 ens  en0 1k
Ren1 ens  en1 1k
Ren2 ens  en2 1k
Ren3 ens  en3 1k
Rnb0 enbs enb0 1k
Rnb1 enbs enb1 1k
Rnb2 enbs enb2 1k
Rnb3 enbs enb3 1k

* ------------------------------------------------------------------------------
* Bias currents as the bias block gives them: 1.6 uA reference diode of 16
* units, 1 uA outputs of 10 units, IBN always on and the rest behind a switch
* opened in sleep
* ------------------------------------------------------------------------------
Iref iref 0 1.6u
Rref iref 0 1G
XMREF iref iref vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=32 nf=16
+ ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.00906 nrs=0.00906
XMSN  ibn iref vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=20 nf=10
+ ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145
XMS0  s0  iref vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=20 nf=10
+ ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145
XMS1  s1  iref vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=20 nf=10
+ ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145
XMS2  s2  iref vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=20 nf=10
+ ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145
XMS3  s3  iref vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=20 nf=10
+ ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145
XMSS  ss  iref vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=20 nf=10
+ ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145
XMW0  ib0 wkb s0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMW1  ib1 wkb s1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMW2  ib2 wkb s2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMW3  ib3 wkb s3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMWS  ibs wkb ss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xshg  vdd vstim 0 ibs wkb shg shc ona_shg

* ------------------------------------------------------------------------------
* Code 63 on IDAC: 6.3 uA through 1 GOhm, on with the wake
* ------------------------------------------------------------------------------
Idac 0 idac pwl(0 0 2u 0 2.005u 6.3u)
Rdac idac 0 1G

* ------------------------------------------------------------------------------
* Core, SINK held at the cathodic level
* ------------------------------------------------------------------------------
xcore vdd 0 idac ibn ib0 ib1 ib2 ib3 wk wkb en0 en1 en2 en3 enb0 enb1 enb2 enb3
+ sink g0 g1 g2 g3 shg ona_core
Vsink sink 0 2.5

.save i(vsink)

.control
set num_threads=1
* A 100 ns step cap takes a quarter of the points of the 20 ns print step with
* the same current to six digits (tt).
tran 20n 62u 0 100n
meas tran iavg avg i(vsink) from=12u to=62u
if ( iavg < 0 )
  let i_cath_uA = -iavg*1e6
  echo "i_cath_uA = $&i_cath_uA"
else
  echo "no sink current"
end
rusage time
.endc
.end
