v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Six-bit binary-weighted cascoded current DAC} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=VBPC}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=DB0}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=DB1}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=DB2}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=DB3}
C {ipin.sym} -400 20 0 0 {name=p9 lab=DB4}
C {ipin.sym} -400 60 0 0 {name=p10 lab=DB5}
C {opin.sym} -400 100 0 0 {name=p11 lab=IOUT}
T {Binary-weighted units, 0.1 uA each} 0 120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MU0 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l1 lab=U0}
C {lab_pin.sym} -20 80 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 50 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 80 0 0 {name=l4 lab=VDD}
T {1 unit as fingers, 16 um2 each for DNL} 40 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 80 0 0 {name=MU1 L=8 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 110 0 0 {name=l5 lab=U1}
C {lab_pin.sym} 340 80 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 380 50 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 380 80 0 0 {name=l8 lab=VDD}
T {2 units as fingers, 16 um2 each for DNL} 400 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 80 0 0 {name=MU2 L=8 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 110 0 0 {name=l9 lab=U2}
C {lab_pin.sym} 700 80 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 740 50 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 740 80 0 0 {name=l12 lab=VDD}
T {4 units as fingers, 16 um2 each for DNL} 760 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 80 0 0 {name=MU3 L=8 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 110 0 0 {name=l13 lab=U3}
C {lab_pin.sym} 1060 80 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 1100 50 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1100 80 0 0 {name=l16 lab=VDD}
T {8 units as fingers, 16 um2 each for DNL} 1120 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 80 0 0 {name=MU4 L=8 W=32 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 110 0 0 {name=l17 lab=U4}
C {lab_pin.sym} 1420 80 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1460 50 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1460 80 0 0 {name=l20 lab=VDD}
T {16 units as fingers, 16 um2 each for DNL} 1480 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 80 0 0 {name=MU5 L=8 W=64 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 110 0 0 {name=l21 lab=U5}
C {lab_pin.sym} 1780 80 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 1820 50 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1820 80 0 0 {name=l24 lab=VDD}
T {32 units as fingers, 16 um2 each for DNL} 1840 125 0 0 0.2 0.2 {}
T {Cascodes} 0 800 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=MC0 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 790 0 0 {name=l25 lab=C0}
C {lab_pin.sym} -20 760 0 0 {name=l26 lab=VBPC}
C {lab_pin.sym} 20 730 0 0 {name=l27 lab=U0}
C {lab_pin.sym} 20 760 0 0 {name=l28 lab=VDD}
T {same density as the unit} 40 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 760 0 0 {name=MC1 L=1 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 790 0 0 {name=l29 lab=C1}
C {lab_pin.sym} 340 760 0 0 {name=l30 lab=VBPC}
C {lab_pin.sym} 380 730 0 0 {name=l31 lab=U1}
C {lab_pin.sym} 380 760 0 0 {name=l32 lab=VDD}
T {same density as the unit} 400 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 760 0 0 {name=MC2 L=1 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 790 0 0 {name=l33 lab=C2}
C {lab_pin.sym} 700 760 0 0 {name=l34 lab=VBPC}
C {lab_pin.sym} 740 730 0 0 {name=l35 lab=U2}
C {lab_pin.sym} 740 760 0 0 {name=l36 lab=VDD}
T {same density as the unit} 760 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 760 0 0 {name=MC3 L=1 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 790 0 0 {name=l37 lab=C3}
C {lab_pin.sym} 1060 760 0 0 {name=l38 lab=VBPC}
C {lab_pin.sym} 1100 730 0 0 {name=l39 lab=U3}
C {lab_pin.sym} 1100 760 0 0 {name=l40 lab=VDD}
T {same density as the unit} 1120 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 760 0 0 {name=MC4 L=1 W=32 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 790 0 0 {name=l41 lab=C4}
C {lab_pin.sym} 1420 760 0 0 {name=l42 lab=VBPC}
C {lab_pin.sym} 1460 730 0 0 {name=l43 lab=U4}
C {lab_pin.sym} 1460 760 0 0 {name=l44 lab=VDD}
T {same density as the unit} 1480 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 760 0 0 {name=MC5 L=1 W=64 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 790 0 0 {name=l45 lab=C5}
C {lab_pin.sym} 1780 760 0 0 {name=l46 lab=VBPC}
C {lab_pin.sym} 1820 730 0 0 {name=l47 lab=U5}
C {lab_pin.sym} 1820 760 0 0 {name=l48 lab=VDD}
T {same density as the unit} 1840 805 0 0 0.2 0.2 {}
T {Bit switches} 0 1480 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MS0 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l49 lab=IOUT}
C {lab_pin.sym} -20 1440 0 0 {name=l50 lab=DB0}
C {lab_pin.sym} 20 1410 0 0 {name=l51 lab=C0}
C {lab_pin.sym} 20 1440 0 0 {name=l52 lab=VDD}
T {on when DB low, L=1 for leakage} 40 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1440 0 0 {name=MS1 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1470 0 0 {name=l53 lab=IOUT}
C {lab_pin.sym} 340 1440 0 0 {name=l54 lab=DB1}
C {lab_pin.sym} 380 1410 0 0 {name=l55 lab=C1}
C {lab_pin.sym} 380 1440 0 0 {name=l56 lab=VDD}
T {on when DB low, L=1 for leakage} 400 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1440 0 0 {name=MS2 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1470 0 0 {name=l57 lab=IOUT}
C {lab_pin.sym} 700 1440 0 0 {name=l58 lab=DB2}
C {lab_pin.sym} 740 1410 0 0 {name=l59 lab=C2}
C {lab_pin.sym} 740 1440 0 0 {name=l60 lab=VDD}
T {on when DB low, L=1 for leakage} 760 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1440 0 0 {name=MS3 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1470 0 0 {name=l61 lab=IOUT}
C {lab_pin.sym} 1060 1440 0 0 {name=l62 lab=DB3}
C {lab_pin.sym} 1100 1410 0 0 {name=l63 lab=C3}
C {lab_pin.sym} 1100 1440 0 0 {name=l64 lab=VDD}
T {on when DB low, L=1 for leakage} 1120 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1440 0 0 {name=MS4 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1470 0 0 {name=l65 lab=IOUT}
C {lab_pin.sym} 1420 1440 0 0 {name=l66 lab=DB4}
C {lab_pin.sym} 1460 1410 0 0 {name=l67 lab=C4}
C {lab_pin.sym} 1460 1440 0 0 {name=l68 lab=VDD}
T {on when DB low, L=1 for leakage} 1480 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1440 0 0 {name=MS5 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l69 lab=IOUT}
C {lab_pin.sym} 1780 1440 0 0 {name=l70 lab=DB5}
C {lab_pin.sym} 1820 1410 0 0 {name=l71 lab=C5}
C {lab_pin.sym} 1820 1440 0 0 {name=l72 lab=VDD}
T {on when DB low, L=1 for leakage} 1840 1485 0 0 0.2 0.2 {}
C {capa.sym} 0 2040 0 0 {name=Cw_IOUT value=50f m=1}
C {lab_pin.sym} 0 2010 0 0 {name=l73 lab=IOUT}
C {lab_pin.sym} 0 2070 0 0 {name=l74 lab=VSS}
T {wire estimate} 40 2085 0 0 0.2 0.2 {}
