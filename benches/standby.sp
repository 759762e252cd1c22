* standby  supply current with WAKE low and the bench reference off
* ------------------------------------------------------------------------------
* standby.sp  Standby current from VDD and VSTIM
* ------------------------------------------------------------------------------

.include $ROOT/spice/onastim.spice

.param code = 63

* ------------------------------------------------------------------------------
* Bench and logic inputs through 1 kOhm, reference off
* ------------------------------------------------------------------------------
.param iref = 0
.include $ROOT/benches/common/supplies.spi

Rwake 0 wake 1k
Rcath 0 cath 1k
Ranod 0 anod 1k
Rseg0 0 seg0 1k
Rseg1 0 seg1 1k
Rseg2 0 seg2 1k
Rseg3 0 seg3 1k

* ------------------------------------------------------------------------------
* Electrode
* ------------------------------------------------------------------------------
Vie  e2 ne 0
Re   ne nc 6k
Ce   nc e1 7n
* 10 GOhm paths give the electrode a defined operating point
Rcl  nc e1 10G
Re1  e1 0  10G

.save i(vdd) i(vstim)

.control
set num_threads=1
* Asleep and still, so a 2 us step cap serves, with the same current to six
* digits as 100 ns (ff_hot).
tran 100n 200u 0 2u
meas tran idd avg i(vdd) from=100u to=200u
meas tran ist avg i(vstim) from=100u to=200u
let i_nA = -(idd + ist)*1e9
echo "i_nA = $&i_nA"
rusage time
.endc
.end
