* bias and dac development
.param code=63
vdd vdd 0 {vdd}
iref iref 0 1.6u
rref iref 0 100meg
vwk wk 0 {vdd}
vwkb wkb 0 0
xb vdd 0 iref wk wkb vbpc ibn ib0 ib1 ib2 ib3 ibc ona_bias
vibn ibn 0 0.6
vib0 ib0 0 0.6
vib1 ib1 0 0.6
vib2 ib2 0 0.6
vib3 ib3 0 0.6
vibc ibc 0 0.6
.param b0='code-2*floor(code/2)'
.param b1='floor(code/2)-2*floor(code/4)'
.param b2='floor(code/4)-2*floor(code/8)'
.param b3='floor(code/8)-2*floor(code/16)'
.param b4='floor(code/16)-2*floor(code/32)'
.param b5='floor(code/32)-2*floor(code/64)'
vd0 db0 0 {vdd*(1-b0)}
vd1 db1 0 {vdd*(1-b1)}
vd2 db2 0 {vdd*(1-b2)}
vd3 db3 0 {vdd*(1-b3)}
vd4 db4 0 {vdd*(1-b4)}
vd5 db5 0 {vdd*(1-b5)}
xd vdd 0 iref vbpc db0 db1 db2 db3 db4 db5 iout ona_dac
vout iout 0 0.55
.control
set num_threads=1
op
print i(vibn) i(vib0) v(vbpc) v(iref) i(vout) v(xd.u5) v(xd.c5) v(xd.u0)
let c = 0
while c < 64
  alterparam code = $&c
  reset
  op
  let i = -i(vout)
  echo "code $&c i $&i"
  let c = c + 1
end
.endc
.end
