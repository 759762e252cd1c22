v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ona_shg.sch  Shield gate level, one gate voltage above VDD} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSTIM}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=IB}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=WKB}
C {opin.sym} -400 -100 0 0 {name=p6 lab=SHG}
C {opin.sym} -400 -60 0 0 {name=p7 lab=SHC}
T {Sink mirror} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {diode for the 1 uA bias} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=X}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {1:1} 340 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MN1C L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=PD}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=X}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {keeps VSTIM off the thin-oxide mirror} 640 40 0 0 0.15 0.15 {}
T {Source mirror (VSTIM)} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MP1 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l13 lab=VSTIM}
C {lab_pin.sym} 20 430 0 0 {name=l14 lab=PD}
C {lab_pin.sym} -20 400 0 0 {name=l15 lab=PD}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=VSTIM}
T {diode} 40 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 400 0 0 {name=MP2 L=1 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l17 lab=VSTIM}
C {lab_pin.sym} 320 430 0 0 {name=l18 lab=SHG}
C {lab_pin.sym} 280 400 0 0 {name=l19 lab=PD}
C {lab_pin.sym} 320 400 0 0 {name=l20 lab=VSTIM}
T {2 uA charges the shield gate in under 0.5 us} 340 440 0 0 0.15 0.15 {}
T {Level and sleep pull-down} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MN2 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l21 lab=SHG}
C {lab_pin.sym} 20 830 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l23 lab=SHG}
C {lab_pin.sym} 20 800 0 0 {name=l24 lab=VSS}
T {SHG one gate voltage above VDD, 2.5 to 3.0 V} 40 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 800 0 0 {name=MNPD L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l25 lab=SHG}
C {lab_pin.sym} 320 830 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 280 800 0 0 {name=l27 lab=WKB}
C {lab_pin.sym} 320 800 0 0 {name=l28 lab=VSS}
T {shield off in sleep} 340 840 0 0 0.15 0.15 {}
T {Clamp gate level} 0 1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1600 0 0 {name=MP3 L=1 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=lc1a lab=VSTIM}
C {lab_pin.sym} 20 1630 0 0 {name=lc1b lab=SHC}
C {lab_pin.sym} -20 1600 0 0 {name=lc1c lab=PD}
C {lab_pin.sym} 20 1600 0 0 {name=lc1d lab=VSTIM}
T {same 2 uA} 40 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1600 0 0 {name=MN3 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=lc2a lab=SHC}
C {lab_pin.sym} 320 1630 0 0 {name=lc2b lab=VDD}
C {lab_pin.sym} 280 1600 0 0 {name=lc2c lab=SHC}
C {lab_pin.sym} 320 1600 0 0 {name=lc2d lab=VSS}
T {same level as SHG} 340 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1600 0 0 {name=MNPD3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=lc3a lab=SHC}
C {lab_pin.sym} 620 1630 0 0 {name=lc3b lab=VSS}
C {lab_pin.sym} 580 1600 0 0 {name=lc3c lab=WKB}
C {lab_pin.sym} 620 1600 0 0 {name=lc3d lab=VSS}
T {off in sleep} 640 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1600 0 0 {name=CC W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1570 0 0 {name=lc4a lab=SHC}
C {lab_pin.sym} 900 1630 0 0 {name=lc4b lab=VSS}
T {1.8 pF holds SHC within 0.1 V while the clamp gate is charged} 940 1640 0 0 0.15 0.15 {}
T {The clamp gate is switched to SHC at the end of each phase. It has its own level, because charging} 0 1720 0 0 0.15 0.15 {}
T {its 60 fF from SHG would pull the shield gate, and SHIELD with it, down by a volt.} 0 1740 0 0 0.15 0.15 {}
T {Wire estimate} 0 1000 0 0 0.3 0.3 {}
C {capa.sym} 0 1150 0 0 {name=Cw_SHG value=20f m=1}
C {lab_pin.sym} 0 1120 0 0 {name=lw1 lab=SHG}
C {lab_pin.sym} 0 1180 0 0 {name=lw2 lab=VSS}
T {to the shield gate in the core} 20 1150 0 0 0.15 0.15 {}
