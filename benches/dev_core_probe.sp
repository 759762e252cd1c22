* probe
vd d 0 1
vg g 0 1
xm d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=1 ad=29 as=29 pd=200 ps=200 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.control
set num_threads=1
op
print i(vd)
.endc
.end
