* dev_hv_dc  bridge switch drops, clamp level and terminal capacitance
* ------------------------------------------------------------------------------
* dev_hv_dc.sp  Bridge drops, clamp level and pin capacitance
* ------------------------------------------------------------------------------

.param icath = 151.2u
.param ianod = 37.8u

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vstim vstim 0 {vstim}

* ------------------------------------------------------------------------------
* Cathodic path: MPC and MS1 closed, E1 and E2 at their phase-end levels
* ------------------------------------------------------------------------------
xc vdd vstim 0 e1c e2c sinkc 0 0 vstim 0 0 ona_bridge
Ipc  e2c  0 {icath}
Is1  sinkc e1c {icath}
Vs1  sinkc 0 2.3

* ------------------------------------------------------------------------------
* Anodic path: MNA and MS2 closed
* ------------------------------------------------------------------------------
xa vdd vstim 0 e1a e2a sinka vstim vstim 0 vstim 0 ona_bridge
Ina  e1a  0 {ianod}
Is2  sinka e2a {icath}
Vs2  sinka 0 1.2

* ------------------------------------------------------------------------------
* Clamp: bridge open, MDG high, full current drawn from SINK
* ------------------------------------------------------------------------------
xd vdd vstim 0 e1d e2d sinkd vstim 0 0 0 vdd ona_bridge
Id  sinkd 0 {icath}
Rd1 e1d 0 1G
Rd2 e2d 0 1G

.control
set num_threads=1
op
let dpc = {vstim} - v(e2c)
let ds1 = v(e1c) - v(sinkc)
let dna = {vdd} - v(e1a)
let ds2 = v(e2a) - v(sinka)
echo "drop_mpc_v = $&dpc"
echo "drop_ms1_v = $&ds1"
echo "drop_mna_v = $&dna"
echo "drop_ms2_v = $&ds2"
let vclamp = v(sinkd)
echo "clamp_v = $&vclamp"
.endc
.end
