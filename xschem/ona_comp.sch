v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Compliance comparator: any G_k above VCREF} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=G0}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=G1}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=G2}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=G3}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=VCREF}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=IB}
C {ipin.sym} -400 20 0 0 {name=p9 lab=EN}
C {ipin.sym} -400 60 0 0 {name=p10 lab=ENB}
C {opin.sym} -400 100 0 0 {name=p11 lab=COMP}
T {Tail bias} 0 120 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MNI L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 80 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 110 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 80 0 0 {name=l4 lab=VSS}
T {diode for the 1 uA input} 40 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 80 0 0 {name=MNO L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 50 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 340 80 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 380 110 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 380 80 0 0 {name=l8 lab=VSS}
T {off when disabled} 400 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 80 0 0 {name=MNS L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 50 0 0 {name=l9 lab=NX}
C {lab_pin.sym} 700 80 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 740 110 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 740 80 0 0 {name=l12 lab=VSS}
T {0.5 uA, equal to one balanced second stage} 760 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 80 0 0 {name=MNX L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 50 0 0 {name=l13 lab=NX}
C {lab_pin.sym} 1060 80 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 1100 110 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1100 80 0 0 {name=l16 lab=VSS}
T {output low when disabled} 1120 125 0 0 0.2 0.2 {}
T {Segment 0} 0 500 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MT0 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l17 lab=T0}
C {lab_pin.sym} -20 460 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 20 490 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 460 0 0 {name=l20 lab=VSS}
T {1 uA tail} 40 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 460 0 0 {name=MA0 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 430 0 0 {name=l21 lab=XA0}
C {lab_pin.sym} 340 460 0 0 {name=l22 lab=G0}
C {lab_pin.sym} 380 490 0 0 {name=l23 lab=T0}
C {lab_pin.sym} 380 460 0 0 {name=l24 lab=VSS}
T {input pair, weak inversion} 400 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 460 0 0 {name=MB0 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 430 0 0 {name=l25 lab=XB0}
C {lab_pin.sym} 700 460 0 0 {name=l26 lab=VCREF}
C {lab_pin.sym} 740 490 0 0 {name=l27 lab=T0}
C {lab_pin.sym} 740 460 0 0 {name=l28 lab=VSS}
T {input pair, weak inversion} 760 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 460 0 0 {name=ML0 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 490 0 0 {name=l29 lab=XB0}
C {lab_pin.sym} 1060 460 0 0 {name=l30 lab=XB0}
C {lab_pin.sym} 1100 430 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1100 460 0 0 {name=l32 lab=VDD}
T {low Vt keeps the pair saturated at 1.62 V} 1120 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 460 0 0 {name=MM0 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 490 0 0 {name=l33 lab=XA0}
C {lab_pin.sym} 1420 460 0 0 {name=l34 lab=XB0}
C {lab_pin.sym} 1460 430 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1460 460 0 0 {name=l36 lab=VDD}
T {mirror load} 1480 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 460 0 0 {name=MO0 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l37 lab=NX}
C {lab_pin.sym} 1780 460 0 0 {name=l38 lab=XA0}
C {lab_pin.sym} 1820 430 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1820 460 0 0 {name=l40 lab=VDD}
T {second stage, wired OR onto NX} 1840 505 0 0 0.2 0.2 {}
T {Segment 1} 0 1180 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1140 0 0 {name=MT1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1110 0 0 {name=l41 lab=T1}
C {lab_pin.sym} -20 1140 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 20 1170 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 1140 0 0 {name=l44 lab=VSS}
T {1 uA tail} 40 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1140 0 0 {name=MA1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1110 0 0 {name=l45 lab=XA1}
C {lab_pin.sym} 340 1140 0 0 {name=l46 lab=G1}
C {lab_pin.sym} 380 1170 0 0 {name=l47 lab=T1}
C {lab_pin.sym} 380 1140 0 0 {name=l48 lab=VSS}
T {input pair, weak inversion} 400 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1140 0 0 {name=MB1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1110 0 0 {name=l49 lab=XB1}
C {lab_pin.sym} 700 1140 0 0 {name=l50 lab=VCREF}
C {lab_pin.sym} 740 1170 0 0 {name=l51 lab=T1}
C {lab_pin.sym} 740 1140 0 0 {name=l52 lab=VSS}
T {input pair, weak inversion} 760 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1140 0 0 {name=ML1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 0 {name=l53 lab=XB1}
C {lab_pin.sym} 1060 1140 0 0 {name=l54 lab=XB1}
C {lab_pin.sym} 1100 1110 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1100 1140 0 0 {name=l56 lab=VDD}
T {low Vt keeps the pair saturated at 1.62 V} 1120 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1140 0 0 {name=MM1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 0 {name=l57 lab=XA1}
C {lab_pin.sym} 1420 1140 0 0 {name=l58 lab=XB1}
C {lab_pin.sym} 1460 1110 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1460 1140 0 0 {name=l60 lab=VDD}
T {mirror load} 1480 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1140 0 0 {name=MO1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l61 lab=NX}
C {lab_pin.sym} 1780 1140 0 0 {name=l62 lab=XA1}
C {lab_pin.sym} 1820 1110 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1820 1140 0 0 {name=l64 lab=VDD}
T {second stage, wired OR onto NX} 1840 1185 0 0 0.2 0.2 {}
T {Segment 2} 0 1860 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MT2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l65 lab=T2}
C {lab_pin.sym} -20 1820 0 0 {name=l66 lab=IB}
C {lab_pin.sym} 20 1850 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 20 1820 0 0 {name=l68 lab=VSS}
T {1 uA tail} 40 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1820 0 0 {name=MA2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1790 0 0 {name=l69 lab=XA2}
C {lab_pin.sym} 340 1820 0 0 {name=l70 lab=G2}
C {lab_pin.sym} 380 1850 0 0 {name=l71 lab=T2}
C {lab_pin.sym} 380 1820 0 0 {name=l72 lab=VSS}
T {input pair, weak inversion} 400 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1820 0 0 {name=MB2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1790 0 0 {name=l73 lab=XB2}
C {lab_pin.sym} 700 1820 0 0 {name=l74 lab=VCREF}
C {lab_pin.sym} 740 1850 0 0 {name=l75 lab=T2}
C {lab_pin.sym} 740 1820 0 0 {name=l76 lab=VSS}
T {input pair, weak inversion} 760 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1820 0 0 {name=ML2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 1850 0 0 {name=l77 lab=XB2}
C {lab_pin.sym} 1060 1820 0 0 {name=l78 lab=XB2}
C {lab_pin.sym} 1100 1790 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1100 1820 0 0 {name=l80 lab=VDD}
T {low Vt keeps the pair saturated at 1.62 V} 1120 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1820 0 0 {name=MM2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1850 0 0 {name=l81 lab=XA2}
C {lab_pin.sym} 1420 1820 0 0 {name=l82 lab=XB2}
C {lab_pin.sym} 1460 1790 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1460 1820 0 0 {name=l84 lab=VDD}
T {mirror load} 1480 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1820 0 0 {name=MO2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1850 0 0 {name=l85 lab=NX}
C {lab_pin.sym} 1780 1820 0 0 {name=l86 lab=XA2}
C {lab_pin.sym} 1820 1790 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1820 1820 0 0 {name=l88 lab=VDD}
T {second stage, wired OR onto NX} 1840 1865 0 0 0.2 0.2 {}
T {Segment 3} 0 2540 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=MT3 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=l89 lab=T3}
C {lab_pin.sym} -20 2500 0 0 {name=l90 lab=IB}
C {lab_pin.sym} 20 2530 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 20 2500 0 0 {name=l92 lab=VSS}
T {1 uA tail} 40 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2500 0 0 {name=MA3 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2470 0 0 {name=l93 lab=XA3}
C {lab_pin.sym} 340 2500 0 0 {name=l94 lab=G3}
C {lab_pin.sym} 380 2530 0 0 {name=l95 lab=T3}
C {lab_pin.sym} 380 2500 0 0 {name=l96 lab=VSS}
T {input pair, weak inversion} 400 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2500 0 0 {name=MB3 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2470 0 0 {name=l97 lab=XB3}
C {lab_pin.sym} 700 2500 0 0 {name=l98 lab=VCREF}
C {lab_pin.sym} 740 2530 0 0 {name=l99 lab=T3}
C {lab_pin.sym} 740 2500 0 0 {name=l100 lab=VSS}
T {input pair, weak inversion} 760 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 2500 0 0 {name=ML3 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 2530 0 0 {name=l101 lab=XB3}
C {lab_pin.sym} 1060 2500 0 0 {name=l102 lab=XB3}
C {lab_pin.sym} 1100 2470 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1100 2500 0 0 {name=l104 lab=VDD}
T {low Vt keeps the pair saturated at 1.62 V} 1120 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 2500 0 0 {name=MM3 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 2530 0 0 {name=l105 lab=XA3}
C {lab_pin.sym} 1420 2500 0 0 {name=l106 lab=XB3}
C {lab_pin.sym} 1460 2470 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1460 2500 0 0 {name=l108 lab=VDD}
T {mirror load} 1480 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2500 0 0 {name=MO3 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2530 0 0 {name=l109 lab=NX}
C {lab_pin.sym} 1780 2500 0 0 {name=l110 lab=XA3}
C {lab_pin.sym} 1820 2470 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1820 2500 0 0 {name=l112 lab=VDD}
T {second stage, wired OR onto NX} 1840 2545 0 0 0.2 0.2 {}
T {Output buffer} 0 3220 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3180 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3210 0 0 {name=l113 lab=NY}
C {lab_pin.sym} -20 3180 0 0 {name=l114 lab=NX}
C {lab_pin.sym} 20 3150 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 20 3180 0 0 {name=l116 lab=VDD}
T {} 40 3225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 3180 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 3150 0 0 {name=l117 lab=NY}
C {lab_pin.sym} 340 3180 0 0 {name=l118 lab=NX}
C {lab_pin.sym} 380 3210 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 380 3180 0 0 {name=l120 lab=VSS}
T {} 400 3225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 3180 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3210 0 0 {name=l121 lab=COMP}
C {lab_pin.sym} 700 3180 0 0 {name=l122 lab=NY}
C {lab_pin.sym} 740 3150 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 740 3180 0 0 {name=l124 lab=VDD}
T {} 760 3225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 3180 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 3150 0 0 {name=l125 lab=COMP}
C {lab_pin.sym} 1060 3180 0 0 {name=l126 lab=NY}
C {lab_pin.sym} 1100 3210 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1100 3180 0 0 {name=l128 lab=VSS}
T {} 1120 3225 0 0 0.2 0.2 {}
T {Wire estimates} 0 3400 0 0 0.35 0.35 {}
C {capa.sym} 0 3600 0 0 {name=Cw_G0 value=20f m=1}
C {lab_pin.sym} 0 3570 0 0 {name=l200 lab=G0}
C {lab_pin.sym} 0 3630 0 0 {name=l201 lab=VSS}
T {from the core's cascode gate} 20 3640 0 0 0.15 0.15 {}
C {capa.sym} 300 3600 0 0 {name=Cw_G1 value=20f m=1}
C {lab_pin.sym} 300 3570 0 0 {name=l202 lab=G1}
C {lab_pin.sym} 300 3630 0 0 {name=l203 lab=VSS}
T {from the core's cascode gate} 320 3640 0 0 0.15 0.15 {}
C {capa.sym} 600 3600 0 0 {name=Cw_G2 value=20f m=1}
C {lab_pin.sym} 600 3570 0 0 {name=l204 lab=G2}
C {lab_pin.sym} 600 3630 0 0 {name=l205 lab=VSS}
T {from the core's cascode gate} 620 3640 0 0 0.15 0.15 {}
C {capa.sym} 900 3600 0 0 {name=Cw_G3 value=20f m=1}
C {lab_pin.sym} 900 3570 0 0 {name=l206 lab=G3}
C {lab_pin.sym} 900 3630 0 0 {name=l207 lab=VSS}
T {from the core's cascode gate} 920 3640 0 0 0.15 0.15 {}
C {capa.sym} 1200 3600 0 0 {name=Cw_VCREF value=20f m=1}
C {lab_pin.sym} 1200 3570 0 0 {name=l208 lab=VCREF}
C {lab_pin.sym} 1200 3630 0 0 {name=l209 lab=VSS}
T {pin to four input gates} 1220 3640 0 0 0.15 0.15 {}
C {capa.sym} 1500 3600 0 0 {name=Cw_IB value=20f m=1}
C {lab_pin.sym} 1500 3570 0 0 {name=l210 lab=IB}
C {lab_pin.sym} 1500 3630 0 0 {name=l211 lab=VSS}
T {bias line to five tails} 1520 3640 0 0 0.15 0.15 {}
C {capa.sym} 1800 3600 0 0 {name=Cw_NX value=10f m=1}
C {lab_pin.sym} 1800 3570 0 0 {name=l212 lab=NX}
C {lab_pin.sym} 1800 3630 0 0 {name=l213 lab=VSS}
T {wired OR across four stages} 1820 3640 0 0 0.15 0.15 {}
C {capa.sym} 0 3900 0 0 {name=Cw_NY value=3f m=1}
C {lab_pin.sym} 0 3870 0 0 {name=l214 lab=NY}
C {lab_pin.sym} 0 3930 0 0 {name=l215 lab=VSS}
T {buffer} 20 3940 0 0 0.15 0.15 {}
C {capa.sym} 300 3900 0 0 {name=Cw_COMP value=10f m=1}
C {lab_pin.sym} 300 3870 0 0 {name=l216 lab=COMP}
C {lab_pin.sym} 300 3930 0 0 {name=l217 lab=VSS}
T {to the pin} 320 3940 0 0 0.15 0.15 {}
C {capa.sym} 600 3900 0 0 {name=Cw_T0 value=3f m=1}
C {lab_pin.sym} 600 3870 0 0 {name=l218 lab=T0}
C {lab_pin.sym} 600 3930 0 0 {name=l219 lab=VSS}
T {tail} 620 3940 0 0 0.15 0.15 {}
C {capa.sym} 900 3900 0 0 {name=Cw_XA0 value=3f m=1}
C {lab_pin.sym} 900 3870 0 0 {name=l220 lab=XA0}
C {lab_pin.sym} 900 3930 0 0 {name=l221 lab=VSS}
T {first stage} 920 3940 0 0 0.15 0.15 {}
C {capa.sym} 1200 3900 0 0 {name=Cw_XB0 value=3f m=1}
C {lab_pin.sym} 1200 3870 0 0 {name=l222 lab=XB0}
C {lab_pin.sym} 1200 3930 0 0 {name=l223 lab=VSS}
T {mirror gate} 1220 3940 0 0 0.15 0.15 {}
C {capa.sym} 1500 3900 0 0 {name=Cw_T1 value=3f m=1}
C {lab_pin.sym} 1500 3870 0 0 {name=l224 lab=T1}
C {lab_pin.sym} 1500 3930 0 0 {name=l225 lab=VSS}
T {tail} 1520 3940 0 0 0.15 0.15 {}
C {capa.sym} 1800 3900 0 0 {name=Cw_XA1 value=3f m=1}
C {lab_pin.sym} 1800 3870 0 0 {name=l226 lab=XA1}
C {lab_pin.sym} 1800 3930 0 0 {name=l227 lab=VSS}
T {first stage} 1820 3940 0 0 0.15 0.15 {}
C {capa.sym} 0 4200 0 0 {name=Cw_XB1 value=3f m=1}
C {lab_pin.sym} 0 4170 0 0 {name=l228 lab=XB1}
C {lab_pin.sym} 0 4230 0 0 {name=l229 lab=VSS}
T {mirror gate} 20 4240 0 0 0.15 0.15 {}
C {capa.sym} 300 4200 0 0 {name=Cw_T2 value=3f m=1}
C {lab_pin.sym} 300 4170 0 0 {name=l230 lab=T2}
C {lab_pin.sym} 300 4230 0 0 {name=l231 lab=VSS}
T {tail} 320 4240 0 0 0.15 0.15 {}
C {capa.sym} 600 4200 0 0 {name=Cw_XA2 value=3f m=1}
C {lab_pin.sym} 600 4170 0 0 {name=l232 lab=XA2}
C {lab_pin.sym} 600 4230 0 0 {name=l233 lab=VSS}
T {first stage} 620 4240 0 0 0.15 0.15 {}
C {capa.sym} 900 4200 0 0 {name=Cw_XB2 value=3f m=1}
C {lab_pin.sym} 900 4170 0 0 {name=l234 lab=XB2}
C {lab_pin.sym} 900 4230 0 0 {name=l235 lab=VSS}
T {mirror gate} 920 4240 0 0 0.15 0.15 {}
C {capa.sym} 1200 4200 0 0 {name=Cw_T3 value=3f m=1}
C {lab_pin.sym} 1200 4170 0 0 {name=l236 lab=T3}
C {lab_pin.sym} 1200 4230 0 0 {name=l237 lab=VSS}
T {tail} 1220 4240 0 0 0.15 0.15 {}
C {capa.sym} 1500 4200 0 0 {name=Cw_XA3 value=3f m=1}
C {lab_pin.sym} 1500 4170 0 0 {name=l238 lab=XA3}
C {lab_pin.sym} 1500 4230 0 0 {name=l239 lab=VSS}
T {first stage} 1520 4240 0 0 0.15 0.15 {}
C {capa.sym} 1800 4200 0 0 {name=Cw_XB3 value=3f m=1}
C {lab_pin.sym} 1800 4170 0 0 {name=l240 lab=XB3}
C {lab_pin.sym} 1800 4230 0 0 {name=l241 lab=VSS}
T {mirror gate} 1820 4240 0 0 0.15 0.15 {}
