* ------------------------------------------------------------------------------
* supplies.spi  Bench supplies, references and code pins
* ------------------------------------------------------------------------------

* supplies
Vdd   vdd   0 {vdd}
Vstim vstim 0 {vstim}

* bench reference 1.6 uA with 1 GOhm output resistance, compliance threshold
Iref  iref  0 {iref}
Rref  iref  0 1G
Vcref vcr   0 1.30
Rcref vcr   vcref 10k

* code pins through 1 kOhm, set by the parameter code
.param b0 = 'code - 2*floor(code/2)'
.param b1 = 'floor(code/2) - 2*floor(code/4)'
.param b2 = 'floor(code/4) - 2*floor(code/8)'
.param b3 = 'floor(code/8) - 2*floor(code/16)'
.param b4 = 'floor(code/16) - 2*floor(code/32)'
.param b5 = 'floor(code/32) - 2*floor(code/64)'
Vc0 c0s 0 {vdd*b0}
Vc1 c1s 0 {vdd*b1}
Vc2 c2s 0 {vdd*b2}
Vc3 c3s 0 {vdd*b3}
Vc4 c4s 0 {vdd*b4}
Vc5 c5s 0 {vdd*b5}
Rc0 c0s code0 1k
Rc1 c1s code1 1k
Rc2 c2s code2 1k
Rc3 c3s code3 1k
Rc4 c4s code4 1k
Rc5 c5s code5 1k

* macro with COMP loaded by a logic input
xdut vdd vstim 0 iref vcref code0 code1 code2 code3 code4 code5
+ wake cath anod seg0 seg1 seg2 seg3 e1 e2 comp onastim
Ccomp comp 0 20f
