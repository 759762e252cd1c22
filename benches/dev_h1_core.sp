* dev_h1_core  sink and op-amp operating point at one code
* ------------------------------------------------------------------------------
* dev_h1_core.sp  Core operating point, SINK held at 2.5 V
* ------------------------------------------------------------------------------

.include $ROOT/spice/ona_core.spice

.param code = 63
.param vsink = 2.5
.param enable = 1

* ------------------------------------------------------------------------------
* Supplies, reference and awake controls
* ------------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Iref iref 0 1.6u
Rref iref 0 100meg
Vwk  wk   0 {vdd}
Vwkb wkb  0 0
Ven  en   0 {vdd*enable}
Venb enb  0 {vdd*(1-enable)}

* ------------------------------------------------------------------------------
* Code on the active-low bit lines
* ------------------------------------------------------------------------------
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

* ------------------------------------------------------------------------------
* Bias, DAC and core
* ------------------------------------------------------------------------------
xbias vdd 0 iref wk wkb vbpc ibn ib0 ib1 ib2 ib3 ibc ona_bias
xdac  vdd 0 iref vbpc db0 db1 db2 db3 db4 db5 idac ona_dac
xcore vdd 0 idac ibn ib0 ib1 ib2 ib3 wk wkb en en en en enb enb enb enb
+ sink g0 g1 g2 g3 ona_core
Vibc  ibc  0 0.6
Vsink sink 0 dc {vsink} ac 1

.control
set num_threads=1
op

* reference, gates and drains
let vrefd = v(xcore.vrefd)
let vg = v(xcore.xsink.vg)
let g0 = v(g0)
let g1 = v(g1)
let g2 = v(g2)
let g3 = v(g3)
let d0 = v(xcore.d0)
let d1 = v(xcore.d1)
let d2 = v(xcore.d2)
let d3 = v(xcore.d3)
print vrefd vg g0 g1 g2 g3 d0 d1 d2 d3

* segment, reference and supply currents
let isink_uA = -i(vsink)*1e6
let i0_uA = @m.xcore.xsink.xmc0.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let i1_uA = @m.xcore.xsink.xmc1.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let i2_uA = @m.xcore.xsink.xmc2.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let i3_uA = @m.xcore.xsink.xmc3.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let idac_uA = @m.xcore.xsink.xmrc.msky130_fd_pr__nfet_01v8[id]*1e6
let idd_uA = -i(vdd)*1e6
print isink_uA i0_uA i1_uA i2_uA i3_uA idac_uA idd_uA

* op-amp 0 supply current and inner nodes
let ota_tail = @m.xcore.xota0.xmpt.msky130_fd_pr__pfet_01v8[id]
let ota_bias = @m.xcore.xota0.xmp0.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xota0.xmpb.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xota0.xmp5.msky130_fd_pr__pfet_01v8[id]
let ota_top = @m.xcore.xota0.xmp1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xota0.xmp2.msky130_fd_pr__pfet_01v8[id]
let iota_uA = (ota_tail + ota_bias + ota_top)*1e6
print iota_uA
print v(ibn) v(xcore.xsink.nx) v(xcore.xota0.tail) v(xcore.xota0.x1) v(xcore.xota0.x2)
print v(xcore.xota0.vcn) v(xcore.xota0.vcp) v(xcore.xota0.y1) v(xcore.xota0.z2)

* SINK capacitance of the four segments and their wire
ac dec 1 10k 100meg
let csink_fF = -imag(i(vsink))/(2*pi*frequency)*1e15
print csink_fF
.endc
.end
