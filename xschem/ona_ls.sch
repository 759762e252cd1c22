v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ona_ls.sch  1.8 V to VSTIM level shifter, off at power-up} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSTIM}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -140 0 0 {name=p5 lab=OUT}
C {opin.sym} -400 -100 0 0 {name=p6 lab=OUTB}
T {Input inverters (VDD)} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI1N L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=INB}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {drives the reset pull-down} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MI1P L=0.25 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=INB}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {L=0.25 for leakage at ff, 70 C} 340 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MI2N L=0.4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=INB}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {set path waits one stage, offsets the slower latch rise} 640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MI2P L=0.4 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=INB}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
T {2:1, L=0.4 with MI2N} 940 40 0 0 0.15 0.15 {}
T {Latch (VSTIM)} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MN1 L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=X}
C {lab_pin.sym} 20 430 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l19 lab=INP}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=VSS}
T {pulls X low against MP1 with 1.62 V of gate drive} 40 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 400 0 0 {name=MN2 L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 320 430 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 280 400 0 0 {name=l23 lab=INB}
C {lab_pin.sym} 320 400 0 0 {name=l24 lab=VSS}
T {same as MN1} 340 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=MP1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l25 lab=VSTIM}
C {lab_pin.sym} 620 430 0 0 {name=l26 lab=X}
C {lab_pin.sym} 580 400 0 0 {name=l27 lab=Y}
C {lab_pin.sym} 620 400 0 0 {name=l28 lab=VSTIM}
T {weak, loses to MN1 at ss_hot} 640 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 400 0 0 {name=MP2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l29 lab=VSTIM}
C {lab_pin.sym} 920 430 0 0 {name=l30 lab=Y}
C {lab_pin.sym} 880 400 0 0 {name=l31 lab=X}
C {lab_pin.sym} 920 400 0 0 {name=l32 lab=VSTIM}
T {same as MP1} 940 440 0 0 0.15 0.15 {}
T {Power-up skew} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CX model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l33 lab=VSTIM}
C {lab_pin.sym} 0 830 0 0 {name=l34 lab=X}
T {lifts X with VSTIM while VDD is absent} 40 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=CY model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l35 lab=Y}
C {lab_pin.sym} 300 830 0 0 {name=l36 lab=VSS}
T {holds Y low, so OUT starts low} 340 840 0 0 0.15 0.15 {}
T {Output inverters (VSTIM)} 0 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MON L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} 20 1230 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l39 lab=X}
C {lab_pin.sym} 20 1200 0 0 {name=l40 lab=VSS}
T {bridge gate, about 20 fF} 40 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1200 0 0 {name=MOP L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l41 lab=VSTIM}
C {lab_pin.sym} 320 1230 0 0 {name=l42 lab=OUT}
C {lab_pin.sym} 280 1200 0 0 {name=l43 lab=X}
C {lab_pin.sym} 320 1200 0 0 {name=l44 lab=VSTIM}
T {2:1 for equal edges} 340 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1200 0 0 {name=MBN L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l45 lab=OUTB}
C {lab_pin.sym} 620 1230 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 580 1200 0 0 {name=l47 lab=OUT}
C {lab_pin.sym} 620 1200 0 0 {name=l48 lab=VSS}
T {OUTB trails OUT by one stage} 640 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1200 0 0 {name=MBP L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l49 lab=VSTIM}
C {lab_pin.sym} 920 1230 0 0 {name=l50 lab=OUTB}
C {lab_pin.sym} 880 1200 0 0 {name=l51 lab=OUT}
C {lab_pin.sym} 920 1200 0 0 {name=l52 lab=VSTIM}
T {2:1 for equal edges} 940 1240 0 0 0.15 0.15 {}
T {Wire estimates} 0 1400 0 0 0.3 0.3 {}
C {capa.sym} 0 1600 0 0 {name=Cw_OUT value=20f m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l53 lab=OUT}
C {lab_pin.sym} 0 1630 0 0 {name=l54 lab=VSS}
T {to the bridge} 40 1640 0 0 0.15 0.15 {}
C {capa.sym} 300 1600 0 0 {name=Cw_OUTB value=20f m=1}
C {lab_pin.sym} 300 1570 0 0 {name=l55 lab=OUTB}
C {lab_pin.sym} 300 1630 0 0 {name=l56 lab=VSS}
T {to the bridge} 340 1640 0 0 0.15 0.15 {}
