v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: reference diode, gated bias outputs, DAC cascode bias} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=IREF}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=WK}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=WKB}
C {opin.sym} -400 -100 0 0 {name=p6 lab=VBPC}
C {opin.sym} -400 -60 0 0 {name=p7 lab=IBN}
C {opin.sym} -400 -20 0 0 {name=p8 lab=IB0}
C {opin.sym} -400 20 0 0 {name=p9 lab=IB1}
C {opin.sym} -400 60 0 0 {name=p10 lab=IB2}
C {opin.sym} -400 100 0 0 {name=p11 lab=IB3}
C {opin.sym} -400 140 0 0 {name=p12 lab=IBC}
C {opin.sym} -400 180 0 0 {name=p13 lab=IBS}
T {Reference diode} 0 120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MREF L=8 W=32 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -20 80 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 50 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 80 0 0 {name=l4 lab=VDD}
T {16 DAC units as fingers, 0.1 uA each} 40 125 0 0 0.2 0.2 {}
C {capa.sym} 360 80 0 0 {name=Cw_IREF value=50f m=1}
C {lab_pin.sym} 360 50 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} 360 110 0 0 {name=l6 lab=VSS}
T {wire estimate} 400 125 0 0 0.2 0.2 {}
T {Bias outputs, 1 uA each, off in sleep} 0 500 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 460 0 0 {name=MSIBN L=8 W=20 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l7 lab=IBN}
C {lab_pin.sym} -20 460 0 0 {name=l8 lab=IREF}
C {lab_pin.sym} 20 430 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 20 460 0 0 {name=l10 lab=VDD}
T {10 units as fingers, on in sleep for the reference cascode} 40 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 460 0 0 {name=MSIB0 L=8 W=20 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=l11 lab=SIB0}
C {lab_pin.sym} 340 460 0 0 {name=l12 lab=IREF}
C {lab_pin.sym} 380 430 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 380 460 0 0 {name=l14 lab=VDD}
T {10 units as fingers} 400 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 460 0 0 {name=MSIB1 L=8 W=20 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l15 lab=SIB1}
C {lab_pin.sym} 700 460 0 0 {name=l16 lab=IREF}
C {lab_pin.sym} 740 430 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 740 460 0 0 {name=l18 lab=VDD}
T {10 units as fingers} 760 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 460 0 0 {name=MSIB2 L=8 W=20 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 490 0 0 {name=l19 lab=SIB2}
C {lab_pin.sym} 1060 460 0 0 {name=l20 lab=IREF}
C {lab_pin.sym} 1100 430 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1100 460 0 0 {name=l22 lab=VDD}
T {10 units as fingers} 1120 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 460 0 0 {name=MSIB3 L=8 W=20 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 490 0 0 {name=l23 lab=SIB3}
C {lab_pin.sym} 1420 460 0 0 {name=l24 lab=IREF}
C {lab_pin.sym} 1460 430 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1460 460 0 0 {name=l26 lab=VDD}
T {10 units as fingers} 1480 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 460 0 0 {name=MSIBC L=8 W=20 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l27 lab=SIBC}
C {lab_pin.sym} 1780 460 0 0 {name=l28 lab=IREF}
C {lab_pin.sym} 1820 430 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1820 460 0 0 {name=l30 lab=VDD}
T {10 units as fingers} 1840 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1060 0 0 {name=MWIB0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1090 0 0 {name=l35 lab=IB0}
C {lab_pin.sym} 340 1060 0 0 {name=l36 lab=WKB}
C {lab_pin.sym} 380 1030 0 0 {name=l37 lab=SIB0}
C {lab_pin.sym} 380 1060 0 0 {name=l38 lab=VDD}
T {wake switch} 400 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1060 0 0 {name=MWIB1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1090 0 0 {name=l39 lab=IB1}
C {lab_pin.sym} 700 1060 0 0 {name=l40 lab=WKB}
C {lab_pin.sym} 740 1030 0 0 {name=l41 lab=SIB1}
C {lab_pin.sym} 740 1060 0 0 {name=l42 lab=VDD}
T {wake switch} 760 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1060 0 0 {name=MWIB2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1090 0 0 {name=l43 lab=IB2}
C {lab_pin.sym} 1060 1060 0 0 {name=l44 lab=WKB}
C {lab_pin.sym} 1100 1030 0 0 {name=l45 lab=SIB2}
C {lab_pin.sym} 1100 1060 0 0 {name=l46 lab=VDD}
T {wake switch} 1120 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1060 0 0 {name=MWIB3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1090 0 0 {name=l47 lab=IB3}
C {lab_pin.sym} 1420 1060 0 0 {name=l48 lab=WKB}
C {lab_pin.sym} 1460 1030 0 0 {name=l49 lab=SIB3}
C {lab_pin.sym} 1460 1060 0 0 {name=l50 lab=VDD}
T {wake switch} 1480 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1060 0 0 {name=MWIBC L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1090 0 0 {name=l51 lab=IBC}
C {lab_pin.sym} 1780 1060 0 0 {name=l52 lab=WKB}
C {lab_pin.sym} 1820 1030 0 0 {name=l53 lab=SIBC}
C {lab_pin.sym} 1820 1060 0 0 {name=l54 lab=VDD}
T {wake switch} 1840 1105 0 0 0.2 0.2 {}
T {DAC cascode bias} 0 1780 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1740 0 0 {name=MCS L=8 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l55 lab=NC}
C {lab_pin.sym} -20 1740 0 0 {name=l56 lab=IREF}
C {lab_pin.sym} 20 1710 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 20 1740 0 0 {name=l58 lab=VDD}
T {4 units as fingers, 0.4 uA} 40 1785 0 0 0.2 0.2 {}
T {Left on in sleep, because the cascode gate takes microseconds to settle at 0.4 uA and only the} 0 1840 0 0 0.2 0.2 {}
T {bench reference feeds it. In standby it draws nothing.} 0 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1740 0 0 {name=MCD L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1710 0 0 {name=l63 lab=NC}
C {lab_pin.sym} 700 1740 0 0 {name=l64 lab=NC}
C {lab_pin.sym} 740 1770 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 740 1740 0 0 {name=l66 lab=VSS}
T {sink diode} 760 1785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1740 0 0 {name=MCM L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1710 0 0 {name=l67 lab=VBPC}
C {lab_pin.sym} 1060 1740 0 0 {name=l68 lab=NC}
C {lab_pin.sym} 1100 1770 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1100 1740 0 0 {name=l70 lab=VSS}
T {1:1 sink} 1120 1785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1740 0 0 {name=MCB L=12 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1770 0 0 {name=l71 lab=VBPC}
C {lab_pin.sym} 1420 1740 0 0 {name=l72 lab=VBPC}
C {lab_pin.sym} 1460 1710 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1460 1740 0 0 {name=l74 lab=VDD}
T {drops one Vsg plus about 0.3 V} 1480 1785 0 0 0.2 0.2 {}
C {capa.sym} 0 2040 0 0 {name=Cw_VBPC value=50f m=1}
C {lab_pin.sym} 0 2010 0 0 {name=l79 lab=VBPC}
C {lab_pin.sym} 0 2070 0 0 {name=l80 lab=VSS}
T {wire estimate} 40 2085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 460 0 0 {name=MSIBS L=8 W=20 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 490 0 0 {name=ls1 lab=SIBS}
C {lab_pin.sym} 2140 460 0 0 {name=ls2 lab=IREF}
C {lab_pin.sym} 2180 430 0 0 {name=ls3 lab=VDD}
C {lab_pin.sym} 2180 460 0 0 {name=ls4 lab=VDD}
T {10 units as fingers, shield gate level} 2200 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1060 0 0 {name=MWIBS L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1090 0 0 {name=ls5 lab=IBS}
C {lab_pin.sym} 2140 1060 0 0 {name=ls6 lab=WKB}
C {lab_pin.sym} 2180 1030 0 0 {name=ls7 lab=SIBS}
C {lab_pin.sym} 2180 1060 0 0 {name=ls8 lab=VDD}
T {wake switch} 2200 1105 0 0 0.2 0.2 {}
T {Sleep dumps} 0 1300 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MDU0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=ld0a lab=SIB0}
C {lab_pin.sym} 20 1530 0 0 {name=ld0b lab=VSS}
C {lab_pin.sym} -20 1500 0 0 {name=ld0c lab=WKB}
C {lab_pin.sym} 20 1500 0 0 {name=ld0d lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 1500 0 0 {name=MDU1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1470 0 0 {name=ld1a lab=SIB1}
C {lab_pin.sym} 380 1530 0 0 {name=ld1b lab=VSS}
C {lab_pin.sym} 340 1500 0 0 {name=ld1c lab=WKB}
C {lab_pin.sym} 380 1500 0 0 {name=ld1d lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 1500 0 0 {name=MDU2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1470 0 0 {name=ld2a lab=SIB2}
C {lab_pin.sym} 740 1530 0 0 {name=ld2b lab=VSS}
C {lab_pin.sym} 700 1500 0 0 {name=ld2c lab=WKB}
C {lab_pin.sym} 740 1500 0 0 {name=ld2d lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1500 0 0 {name=MDU3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1470 0 0 {name=ld3a lab=SIB3}
C {lab_pin.sym} 1100 1530 0 0 {name=ld3b lab=VSS}
C {lab_pin.sym} 1060 1500 0 0 {name=ld3c lab=WKB}
C {lab_pin.sym} 1100 1500 0 0 {name=ld3d lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1500 0 0 {name=MDUC L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1470 0 0 {name=ld4a lab=SIBC}
C {lab_pin.sym} 1460 1530 0 0 {name=ld4b lab=VSS}
C {lab_pin.sym} 1420 1500 0 0 {name=ld4c lab=WKB}
C {lab_pin.sym} 1460 1500 0 0 {name=ld4d lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MDUS L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=ld5a lab=SIBS}
C {lab_pin.sym} 1820 1530 0 0 {name=ld5b lab=VSS}
C {lab_pin.sym} 1780 1500 0 0 {name=ld5c lab=WKB}
C {lab_pin.sym} 1820 1500 0 0 {name=ld5d lab=VSS}
T {In sleep each bias source runs into VSS instead of stopping. A stopped source falls into triode, and the charge} 0 1560 0 0 0.2 0.2 {}
T {its long channel gives back at wake moved the IREF gate line, and with it every DAC unit, by 30 mV.} 0 1590 0 0 0.2 0.2 {}
