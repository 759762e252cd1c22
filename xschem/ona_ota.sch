v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ona_ota.sch  Folded-cascode op-amp with power-down} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -140 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=IB}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=EN}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=ENB}
T {Bias} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MSW L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 -70 0 0 {name=l2 lab=NB}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
T {opens the 1 uA input when disabled} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=NB}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=NB}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
T {1 uA unit diode} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN3 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=PB}
C {lab_pin.sym} 320 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=NB}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VSS}
T {1 uA to the PMOS diode} 340 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MP0 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 320 -70 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 280 -100 0 0 {name=l15 lab=PB}
C {lab_pin.sym} 320 -100 0 0 {name=l16 lab=VDD}
T {1 uA unit diode} 340 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN4 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=VCP}
C {lab_pin.sym} 620 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=NB}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=VSS}
T {1 uA to the cascode bias} 640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPB L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 620 -70 0 0 {name=l22 lab=VCP}
C {lab_pin.sym} 580 -100 0 0 {name=l23 lab=VCP}
C {lab_pin.sym} 620 -100 0 0 {name=l24 lab=VDD}
T {narrow, leaves about 0.2 V across MP1 and MP2} 640 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MP5 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 920 -70 0 0 {name=l26 lab=VCN}
C {lab_pin.sym} 880 -100 0 0 {name=l27 lab=PB}
C {lab_pin.sym} 920 -100 0 0 {name=l28 lab=VDD}
T {1 uA unit} 940 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNB L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l29 lab=VCN}
C {lab_pin.sym} 920 30 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l31 lab=VCN}
C {lab_pin.sym} 920 0 0 0 {name=l32 lab=VSS}
T {narrow, leaves about 0.3 V across MN1 and MN2} 940 40 0 0 0.15 0.15 {}
T {Input pair and folding} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPT L=2 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 20 330 0 0 {name=l34 lab=TAIL}
C {lab_pin.sym} -20 300 0 0 {name=l35 lab=PB}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VDD}
T {4 units, 4 uA tail} 40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=MIA L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l37 lab=TAIL}
C {lab_pin.sym} 320 430 0 0 {name=l38 lab=X1}
C {lab_pin.sym} 280 400 0 0 {name=l39 lab=INN}
C {lab_pin.sym} 320 400 0 0 {name=l40 lab=TAIL}
T {reference side, long for low gm} 340 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=MIB L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l41 lab=TAIL}
C {lab_pin.sym} 620 430 0 0 {name=l42 lab=X2}
C {lab_pin.sym} 580 400 0 0 {name=l43 lab=INP}
C {lab_pin.sym} 620 400 0 0 {name=l44 lab=TAIL}
T {drives the output side, so a rising INP lowers OUT} 640 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MN1 L=4 W=6 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l45 lab=X1}
C {lab_pin.sym} 320 630 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 280 600 0 0 {name=l47 lab=NB}
C {lab_pin.sym} 320 600 0 0 {name=l48 lab=VSS}
T {3 units} 340 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN2 L=4 W=6 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l49 lab=X2}
C {lab_pin.sym} 620 630 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l51 lab=NB}
C {lab_pin.sym} 620 600 0 0 {name=l52 lab=VSS}
T {3 units} 640 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MNC1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l53 lab=Y1}
C {lab_pin.sym} 320 530 0 0 {name=l54 lab=X1}
C {lab_pin.sym} 280 500 0 0 {name=l55 lab=VCN}
C {lab_pin.sym} 320 500 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MNC2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l57 lab=OUT}
C {lab_pin.sym} 620 530 0 0 {name=l58 lab=X2}
C {lab_pin.sym} 580 500 0 0 {name=l59 lab=VCN}
C {lab_pin.sym} 620 500 0 0 {name=l60 lab=VSS}
T {Output mirror} 1000 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MP1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1020 330 0 0 {name=l62 lab=Z1}
C {lab_pin.sym} 980 300 0 0 {name=l63 lab=Y1}
C {lab_pin.sym} 1020 300 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=MP2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1320 330 0 0 {name=l66 lab=Z2}
C {lab_pin.sym} 1280 300 0 0 {name=l67 lab=Y1}
C {lab_pin.sym} 1320 300 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPC1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l69 lab=Z1}
C {lab_pin.sym} 1020 430 0 0 {name=l70 lab=Y1}
C {lab_pin.sym} 980 400 0 0 {name=l71 lab=VCP}
C {lab_pin.sym} 1020 400 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MPC2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l73 lab=Z2}
C {lab_pin.sym} 1320 430 0 0 {name=l74 lab=OUT}
C {lab_pin.sym} 1280 400 0 0 {name=l75 lab=VCP}
C {lab_pin.sym} 1320 400 0 0 {name=l76 lab=VDD}
T {Compensation} 1000 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 700 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l77 lab=OUT}
C {lab_pin.sym} 1000 730 0 0 {name=l78 lab=VSS}
T {with the cascode gate, sets the loop unity gain near 1.5 MHz} 1040 740 0 0 0.15 0.15 {}
T {Power-down} 1600 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l79 lab=NB}
C {lab_pin.sym} 1620 -70 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1580 -100 0 0 {name=l81 lab=ENB}
C {lab_pin.sym} 1620 -100 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MOFF L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l83 lab=OUT}
C {lab_pin.sym} 1620 30 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l85 lab=ENB}
C {lab_pin.sym} 1620 0 0 0 {name=l86 lab=VSS}
T {holds the cascode off} 1640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -100 0 0 {name=MPO1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1920 -70 0 0 {name=l88 lab=PB}
C {lab_pin.sym} 1880 -100 0 0 {name=l89 lab=EN}
C {lab_pin.sym} 1920 -100 0 0 {name=l90 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPO2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1920 30 0 0 {name=l92 lab=Y1}
C {lab_pin.sym} 1880 0 0 0 {name=l93 lab=EN}
C {lab_pin.sym} 1920 0 0 0 {name=l94 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MPO3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1920 130 0 0 {name=l96 lab=VCP}
C {lab_pin.sym} 1880 100 0 0 {name=l97 lab=EN}
C {lab_pin.sym} 1920 100 0 0 {name=l98 lab=VDD}
T {Antenna diodes} 2200 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 2200 -100 0 0 {name=DEN model=diode_pw2nd_05v5 area=2.25 perim=6 spiceprefix=X}
C {lab_pin.sym} 2200 -130 0 0 {name=l99 lab=EN}
C {lab_pin.sym} 2200 -70 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/diode.sym} 2400 -100 0 0 {name=DENB model=diode_pw2nd_05v5 area=2.25 perim=6 spiceprefix=X}
C {lab_pin.sym} 2400 -130 0 0 {name=l101 lab=ENB}
C {lab_pin.sym} 2400 -70 0 0 {name=l102 lab=VSS}
T {the enables reach these small gates on long met3 tracks} 2200 -40 0 0 0.15 0.15 {}
