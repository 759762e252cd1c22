* ------------------------------------------------------------------------------
* electrode.spi  Electrode of 6 kOhm and 7 nF
* ------------------------------------------------------------------------------

* current positive from E2 through it to E1
Vie  e2 ne 0
Re   ne nc 6k
Ce   nc e1 7n
* 10 GOhm paths give the electrode a defined operating point
Rcl  nc e1 10G
Re1  e1 0  10G
