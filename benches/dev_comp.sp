* dev_comp  comparator threshold and delay
vdd vdd 0 {vdd}
vwk en 0 {vdd}
venb enb 0 0
iib vdd ib 1u
vcref vcref 0 1.3
vg1 g1 0 1.1
vg2 g2 0 0
vg3 g3 0 0
vg0 g0 0 pwl(0 1.0 10u 1.0 10.01u 1.35 30u 1.35 30.01u 1.0)
xc vdd 0 g0 g1 g2 g3 vcref ib en enb comp ona_comp
cl comp 0 20f
.control
set num_threads=1
dc vg0 1.2 1.4 0.0005
meas dc vth when v(comp)={vdd/2} rise=1
let off = (vth - 1.3)*1000
echo "offset_mV = $&off"
tran 10n 50u
let half = v(vdd)[0]/2
meas tran trise trig v(g0) val=1.3 rise=1 targ v(comp) val=$&half rise=1
meas tran tfall trig v(g0) val=1.3 fall=1 targ v(comp) val=$&half fall=1
meas tran iavg avg i(vdd) from=1u to=9u
let tr = trise*1e6
let tf = tfall*1e6
let ia = -iavg*1e6
echo "delay_rise_us = $&tr"
echo "delay_fall_us = $&tf"
echo "i_uA = $&ia"
.endc
.end
