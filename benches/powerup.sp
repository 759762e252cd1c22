* powerup  VSTIM before VDD, charge into the electrode
* ------------------------------------------------------------------------------
* powerup.sp  Bridge state and electrode charge at power-up
* ------------------------------------------------------------------------------

.include $ROOT/spice/onastim.spice

.param tvstim = 10u
.param tvdd   = 100u
.param tramp  = 10u

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vstim vstim 0 pwl(0 0 {tvstim} {vstim})
Vdd   vdd   0 pwl(0 0 {tvdd} 0 {tvdd+tramp} {vdd})

* ------------------------------------------------------------------------------
* Logic inputs, all low
* ------------------------------------------------------------------------------
Vlow  low   0 0
Rwake low wake  1k
Rcath low cath  1k
Ranod low anod  1k
Rseg0 low seg0  1k
Rseg1 low seg1  1k
Rseg2 low seg2  1k
Rseg3 low seg3  1k
Rc0   low code0 1k
Rc1   low code1 1k
Rc2   low code2 1k
Rc3   low code3 1k
Rc4   low code4 1k
Rc5   low code5 1k

* ------------------------------------------------------------------------------
* Macro, bench reference and compliance threshold present from the start
* ------------------------------------------------------------------------------
Iref  iref 0 1.6u
Rref  iref 0 1G
Vcref vcr  0 1.30
Rcref vcr  vcref 10k
xdut vdd vstim 0 iref vcref code0 code1 code2 code3 code4 code5
+ wake cath anod seg0 seg1 seg2 seg3 e1 e2 comp onastim
Ccomp comp 0 20f

* ------------------------------------------------------------------------------
* Electrode
* ------------------------------------------------------------------------------
Rel   e1    emid  6k
Vel   emid  ecap  0
Cel   ecap  e2    7n
* 10 GOhm paths give the electrode a defined operating point
Rcl   ecap  e2    10G
Re2   e2    0     10G

.save i(Vel) v(ecap) v(e2)
* A 500 ns step cap takes a quarter of the points of 100 ns, and the charge
* moves by 0.0001 pC.
.tran 100n 200u 0 500n

.control
set num_threads=1
run

meas tran q_el integ i(Vel) from=0 to=200u
let v_cap = v(ecap) - v(e2)
meas tran v_el find v_cap at=200u
let q_pc = q_el * 1e12
let v_cap_mv = v_el * 1e3
echo "q_pC = $&q_pc"
echo "v_cap_mV = $&v_cap_mv"
rusage time
.endc
.end
