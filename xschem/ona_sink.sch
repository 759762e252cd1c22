v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ona_sink.sch  Four-segment regulated-cascode sink} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -340 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=IDAC}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=IBN}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=WK}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=WKB}
C {opin.sym} -400 -100 0 0 {name=p6 lab=VREFD}
C {opin.sym} -400 -60 0 0 {name=p7 lab=D0}
C {opin.sym} -400 -20 0 0 {name=p8 lab=D1}
C {opin.sym} -400 20 0 0 {name=p9 lab=D2}
C {opin.sym} -400 60 0 0 {name=p10 lab=D3}
C {ipin.sym} -400 100 0 0 {name=p11 lab=G0}
C {ipin.sym} -400 140 0 0 {name=p12 lab=G1}
C {ipin.sym} -400 180 0 0 {name=p13 lab=G2}
C {ipin.sym} -400 220 0 0 {name=p14 lab=G3}
C {iopin.sym} -400 260 0 0 {name=p15 lab=SINK}
C {ipin.sym} -400 300 0 0 {name=p16 lab=SHG}
T {Reference branch} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VREFD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IDAC}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {mirror unit, 36 um2 for matching, W/L 4 keeps Vdsat near 0.13 V at 6.3 uA} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MRC L=1 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=IDAC}
C {lab_pin.sym} 20 -70 0 0 {name=l6 lab=VREFD}
C {lab_pin.sym} -20 -100 0 0 {name=l7 lab=IBN}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VSS}
T {wide, weak inversion and 1 um long to narrow the VREFD spread over codes and temperature} 40 -60 0 0 0.15 0.15 {}
T {The reference unit keeps its own diode loop through MRC, so it settles alone after a wake} 0 100 0 0 0.15 0.15 {}
T {while the segment gates are still held.} 0 120 0 0 0.15 0.15 {}
T {Gate hold} 300 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MH L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=IDAC}
C {lab_pin.sym} 320 -70 0 0 {name=l10 lab=VG}
C {lab_pin.sym} 280 -100 0 0 {name=l11 lab=WKDD}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VSS}
T {hold switch, half of MSW} 340 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -1500 0 0 {name=MH2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -1530 0 0 {name=l9a lab=IDAC}
C {lab_pin.sym} 3020 -1470 0 0 {name=l10a lab=VG}
C {lab_pin.sym} 2980 -1500 0 0 {name=l11a lab=WKB}
C {lab_pin.sym} 3020 -1500 0 0 {name=l12a lab=VSS}
T {sleep hold, closed while the reference branch keeps VG right} 3040 -1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MPD L=3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=WK}
C {lab_pin.sym} 320 130 0 0 {name=l14 lab=WKD}
C {lab_pin.sym} 280 100 0 0 {name=l15 lab=PB}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=WK}
T {a seventh of the buffer bias, WKD ramps over 2 to 3 us at code 1} 340 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MND L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l17 lab=WKD}
C {lab_pin.sym} 320 230 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l19 lab=WKB}
C {lab_pin.sym} 320 200 0 0 {name=l20 lab=VSS}
T {opens the hold switch at once in sleep} 340 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 320 0 0 {name=CD model=cap_mim_m3_1 W=32 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 290 0 0 {name=l21 lab=WKD}
C {lab_pin.sym} 300 350 0 0 {name=l22 lab=VSS}
T {delay capacitor, 1 pF} 340 360 0 0 0.15 0.15 {}
T {WKD ramps on the buffer bias (MPD) and on a quarter of the reference current (MTN, MTP, MTQ), so MH closes} 300 420 0 0 0.15 0.15 {}
T {about 0.5 us after WAKE at code 63 and 2 to 3 us after it at code 1, once the wake kicks on the IDAC node have died.} 300 440 0 0 0.15 0.15 {}
T {MV1, MV3 and MV4 square the ramp, so MSW opens and MH closes within nanoseconds of each other.} 300 460 0 0 0.15 0.15 {}
T {Gate buffer} 300 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -900 0 0 {name=MBP L=0.5 W=3.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -930 0 0 {name=lb1 lab=PB}
C {lab_pin.sym} 280 -900 0 0 {name=lb2 lab=IBN}
C {lab_pin.sym} 320 -870 0 0 {name=lb3 lab=NQ}
C {lab_pin.sym} 320 -900 0 0 {name=lb4 lab=VSS}
T {copy of MBC} 340 -860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -800 0 0 {name=MBQ L=10.75 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -830 0 0 {name=lb5 lab=NQ}
C {lab_pin.sym} 280 -800 0 0 {name=lb6 lab=IBN}
C {lab_pin.sym} 320 -770 0 0 {name=lb7 lab=VSS}
C {lab_pin.sym} 320 -800 0 0 {name=lb8 lab=VSS}
T {copy of MBB, 1 uA} 340 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -650 0 0 {name=MPB L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -680 0 0 {name=lb9 lab=VDD}
C {lab_pin.sym} 280 -650 0 0 {name=lb10 lab=PB}
C {lab_pin.sym} 320 -620 0 0 {name=lb11 lab=PB}
C {lab_pin.sym} 320 -650 0 0 {name=lb12 lab=VDD}
T {tail mirror diode} 340 -610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -900 0 0 {name=MPT L=2 W=36 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -930 0 0 {name=lb17 lab=VDD}
C {lab_pin.sym} 680 -900 0 0 {name=lb18 lab=PB}
C {lab_pin.sym} 720 -870 0 0 {name=lb19 lab=TAIL}
C {lab_pin.sym} 720 -900 0 0 {name=lb20 lab=VDD}
T {tail, 12 uA, so VG follows the reference through the wake kicks} 740 -860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -750 0 0 {name=MSW L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -780 0 0 {name=lb21 lab=OUTS}
C {lab_pin.sym} 1280 -750 0 0 {name=lb22 lab=WKDB}
C {lab_pin.sym} 1320 -720 0 0 {name=lb23 lab=VG}
C {lab_pin.sym} 1320 -750 0 0 {name=lb24 lab=VSS}
T {short and wide, twice MH, so its charge at opening meets both halves of MH's} 1340 -710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -1050 0 0 {name=MSW2 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -1080 0 0 {name=lb21a lab=OUT}
C {lab_pin.sym} 1280 -1050 0 0 {name=lb22a lab=WK}
C {lab_pin.sym} 1320 -1020 0 0 {name=lb23a lab=OUTS}
C {lab_pin.sym} 1320 -1050 0 0 {name=lb24a lab=VSS}
T {open in sleep, so the unpowered buffer cannot drain VG} 1340 -1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -900 0 0 {name=MV1P L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -930 0 0 {name=lb25 lab=VDD}
C {lab_pin.sym} 1580 -900 0 0 {name=lb26 lab=WKD}
C {lab_pin.sym} 1620 -870 0 0 {name=lb27 lab=N1}
C {lab_pin.sym} 1620 -900 0 0 {name=lb28 lab=VDD}
T {trips near VDD/2 on the linear ramp} 1640 -860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -750 0 0 {name=MV1N L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -780 0 0 {name=lb29 lab=N1}
C {lab_pin.sym} 1580 -750 0 0 {name=lb30 lab=WKD}
C {lab_pin.sym} 1620 -720 0 0 {name=lb31 lab=VSS}
C {lab_pin.sym} 1620 -750 0 0 {name=lb32 lab=VSS}
T {balanced} 1640 -710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -900 0 0 {name=MV2P L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -930 0 0 {name=lb33 lab=VDD}
C {lab_pin.sym} 1880 -900 0 0 {name=lb34 lab=WKDB}
C {lab_pin.sym} 1920 -870 0 0 {name=lb35 lab=WKDD}
C {lab_pin.sym} 1920 -900 0 0 {name=lb36 lab=VDD}
T {MH closes within a nanosecond of MSW opening; long against standby leakage} 1940 -860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -750 0 0 {name=MV2N L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -780 0 0 {name=lb37 lab=WKDD}
C {lab_pin.sym} 1880 -750 0 0 {name=lb38 lab=WKDB}
C {lab_pin.sym} 1920 -720 0 0 {name=lb39 lab=VSS}
C {lab_pin.sym} 1920 -750 0 0 {name=lb40 lab=VSS}
T {on in sleep} 1940 -710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -750 0 0 {name=MIA L=4 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -780 0 0 {name=lb41 lab=TAIL}
C {lab_pin.sym} 680 -750 0 0 {name=lb42 lab=IDAC}
C {lab_pin.sym} 720 -720 0 0 {name=lb43 lab=BA}
C {lab_pin.sym} 720 -750 0 0 {name=lb44 lab=VDD}
T {lvt pair, inputs near 0.45 V} 740 -710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -750 0 0 {name=MIB L=4 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -780 0 0 {name=lb45 lab=TAIL}
C {lab_pin.sym} 980 -750 0 0 {name=lb46 lab=OUT}
C {lab_pin.sym} 1020 -720 0 0 {name=lb47 lab=OUT}
C {lab_pin.sym} 1020 -750 0 0 {name=lb48 lab=VDD}
T {unity-gain feedback} 1040 -710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -600 0 0 {name=MLA L=1 W=480 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -630 0 0 {name=lb49 lab=XA}
C {lab_pin.sym} 680 -600 0 0 {name=lb50 lab=BA}
C {lab_pin.sym} 720 -570 0 0 {name=lb51 lab=VSS}
C {lab_pin.sym} 720 -600 0 0 {name=lb52 lab=VSS}
T {code-1 density, cascoded by MCA and MCB} 740 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -600 0 0 {name=MLB L=1 W=480 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 0 {name=lb53 lab=XB}
C {lab_pin.sym} 980 -600 0 0 {name=lb54 lab=BA}
C {lab_pin.sym} 1020 -570 0 0 {name=lb55 lab=VSS}
C {lab_pin.sym} 1020 -600 0 0 {name=lb56 lab=VSS}
T {output, matched to MLA} 1040 -560 0 0 0.15 0.15 {}
T {VG drifts by up to a few hundred millivolts over a long sleep, and at code 1 the DAC current alone would need} 300 -400 0 0 0.15 0.15 {}
T {tens of microseconds to recharge it through MH. The buffer copies the reference gate onto VG from WK} 300 -380 0 0 0.15 0.15 {}
T {through MSW until MH closes, and stays on while awake. Cutting its tail instead of opening MSW kicks VG} 300 -360 0 0 0.15 0.15 {}
T {and the reference gate by several millivolts through the gate charge of the pair. The loads run at the reference} 300 -340 0 0 0.15 0.15 {}
T {density of code 1, where the offset left to MH matters most.} 300 -320 0 0 0.15 0.15 {}
T {Cascode bias} 600 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MBC L=0.5 W=3.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l23 lab=IBN}
C {lab_pin.sym} 620 -70 0 0 {name=l24 lab=NX}
C {lab_pin.sym} 580 -100 0 0 {name=l25 lab=IBN}
C {lab_pin.sym} 620 -100 0 0 {name=l26 lab=VSS}
T {MRC density at 6.3 uA, so VREFD tracks NX at full scale, about 30 mV above it} 640 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MBB L=10.75 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l27 lab=NX}
C {lab_pin.sym} 620 30 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l29 lab=IBN}
C {lab_pin.sym} 620 0 0 0 {name=l30 lab=VSS}
T {weak, sets NX near 0.14 V. 2 um wide, because at 0.42 um the ss and ff width corners moved NX by 26 mV to 29 mV} 640 40 0 0 0.15 0.15 {}
T {Segment 0} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M00 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l35 lab=D0}
C {lab_pin.sym} 20 630 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l37 lab=VG}
C {lab_pin.sym} 20 600 0 0 {name=l38 lab=VSS}
T {unit, six for 1:6} 40 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 600 0 0 {name=M01 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l39 lab=D0}
C {lab_pin.sym} 200 630 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 160 600 0 0 {name=l41 lab=VG}
C {lab_pin.sym} 200 600 0 0 {name=l42 lab=VSS}
T {unit} 220 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=M02 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 570 0 0 {name=l43 lab=D0}
C {lab_pin.sym} 380 630 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 340 600 0 0 {name=l45 lab=VG}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=VSS}
T {unit} 400 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 600 0 0 {name=M03 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 570 0 0 {name=l47 lab=D0}
C {lab_pin.sym} 560 630 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 520 600 0 0 {name=l49 lab=VG}
C {lab_pin.sym} 560 600 0 0 {name=l50 lab=VSS}
T {unit} 580 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M04 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l51 lab=D0}
C {lab_pin.sym} 740 630 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 700 600 0 0 {name=l53 lab=VG}
C {lab_pin.sym} 740 600 0 0 {name=l54 lab=VSS}
T {unit} 760 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M05 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l55 lab=D0}
C {lab_pin.sym} 920 630 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 880 600 0 0 {name=l57 lab=VG}
C {lab_pin.sym} 920 600 0 0 {name=l58 lab=VSS}
T {unit} 940 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MC0 L=0.5 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l59 lab=SHIELD}
C {lab_pin.sym} 20 430 0 0 {name=l60 lab=D0}
C {lab_pin.sym} -20 400 0 0 {name=l61 lab=G0}
C {lab_pin.sym} 20 400 0 0 {name=l62 lab=VSS}
T {gate 1.12 V at 37.8 uA at ss, 0 C, with 26 fF of drain} 40 440 0 0 0.15 0.15 {}
T {Segment 1} 1200 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M10 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l63 lab=D1}
C {lab_pin.sym} 1220 630 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1180 600 0 0 {name=l65 lab=VG}
C {lab_pin.sym} 1220 600 0 0 {name=l66 lab=VSS}
T {unit, six for 1:6} 1240 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 600 0 0 {name=M11 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l67 lab=D1}
C {lab_pin.sym} 1400 630 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 1360 600 0 0 {name=l69 lab=VG}
C {lab_pin.sym} 1400 600 0 0 {name=l70 lab=VSS}
T {unit} 1420 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=M12 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l71 lab=D1}
C {lab_pin.sym} 1580 630 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 1540 600 0 0 {name=l73 lab=VG}
C {lab_pin.sym} 1580 600 0 0 {name=l74 lab=VSS}
T {unit} 1600 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 600 0 0 {name=M13 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 570 0 0 {name=l75 lab=D1}
C {lab_pin.sym} 1760 630 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 1720 600 0 0 {name=l77 lab=VG}
C {lab_pin.sym} 1760 600 0 0 {name=l78 lab=VSS}
T {unit} 1780 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 600 0 0 {name=M14 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 570 0 0 {name=l79 lab=D1}
C {lab_pin.sym} 1940 630 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1900 600 0 0 {name=l81 lab=VG}
C {lab_pin.sym} 1940 600 0 0 {name=l82 lab=VSS}
T {unit} 1960 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=M15 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l83 lab=D1}
C {lab_pin.sym} 2120 630 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 2080 600 0 0 {name=l85 lab=VG}
C {lab_pin.sym} 2120 600 0 0 {name=l86 lab=VSS}
T {unit} 2140 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=MC1 L=0.5 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l87 lab=SHIELD}
C {lab_pin.sym} 1220 430 0 0 {name=l88 lab=D1}
C {lab_pin.sym} 1180 400 0 0 {name=l89 lab=G1}
C {lab_pin.sym} 1220 400 0 0 {name=l90 lab=VSS}
T {gate 1.12 V at 37.8 uA at ss, 0 C, with 26 fF of drain} 1240 440 0 0 0.15 0.15 {}
T {Segment 2} 2400 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=M20 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l91 lab=D2}
C {lab_pin.sym} 2420 630 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 2380 600 0 0 {name=l93 lab=VG}
C {lab_pin.sym} 2420 600 0 0 {name=l94 lab=VSS}
T {unit, six for 1:6} 2440 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 600 0 0 {name=M21 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 570 0 0 {name=l95 lab=D2}
C {lab_pin.sym} 2600 630 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 2560 600 0 0 {name=l97 lab=VG}
C {lab_pin.sym} 2600 600 0 0 {name=l98 lab=VSS}
T {unit} 2620 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 600 0 0 {name=M22 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 570 0 0 {name=l99 lab=D2}
C {lab_pin.sym} 2780 630 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 2740 600 0 0 {name=l101 lab=VG}
C {lab_pin.sym} 2780 600 0 0 {name=l102 lab=VSS}
T {unit} 2800 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 600 0 0 {name=M23 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 570 0 0 {name=l103 lab=D2}
C {lab_pin.sym} 2960 630 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 2920 600 0 0 {name=l105 lab=VG}
C {lab_pin.sym} 2960 600 0 0 {name=l106 lab=VSS}
T {unit} 2980 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 600 0 0 {name=M24 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 570 0 0 {name=l107 lab=D2}
C {lab_pin.sym} 3140 630 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 3100 600 0 0 {name=l109 lab=VG}
C {lab_pin.sym} 3140 600 0 0 {name=l110 lab=VSS}
T {unit} 3160 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 600 0 0 {name=M25 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 570 0 0 {name=l111 lab=D2}
C {lab_pin.sym} 3320 630 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 3280 600 0 0 {name=l113 lab=VG}
C {lab_pin.sym} 3320 600 0 0 {name=l114 lab=VSS}
T {unit} 3340 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 400 0 0 {name=MC2 L=0.5 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l115 lab=SHIELD}
C {lab_pin.sym} 2420 430 0 0 {name=l116 lab=D2}
C {lab_pin.sym} 2380 400 0 0 {name=l117 lab=G2}
C {lab_pin.sym} 2420 400 0 0 {name=l118 lab=VSS}
T {gate 1.12 V at 37.8 uA at ss, 0 C, with 26 fF of drain} 2440 440 0 0 0.15 0.15 {}
T {Segment 3} 3600 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=M30 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 570 0 0 {name=l119 lab=D3}
C {lab_pin.sym} 3620 630 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 3580 600 0 0 {name=l121 lab=VG}
C {lab_pin.sym} 3620 600 0 0 {name=l122 lab=VSS}
T {unit, six for 1:6} 3640 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 600 0 0 {name=M31 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 570 0 0 {name=l123 lab=D3}
C {lab_pin.sym} 3800 630 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 3760 600 0 0 {name=l125 lab=VG}
C {lab_pin.sym} 3800 600 0 0 {name=l126 lab=VSS}
T {unit} 3820 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3960 600 0 0 {name=M32 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 570 0 0 {name=l127 lab=D3}
C {lab_pin.sym} 3980 630 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 3940 600 0 0 {name=l129 lab=VG}
C {lab_pin.sym} 3980 600 0 0 {name=l130 lab=VSS}
T {unit} 4000 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4140 600 0 0 {name=M33 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4160 570 0 0 {name=l131 lab=D3}
C {lab_pin.sym} 4160 630 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 4120 600 0 0 {name=l133 lab=VG}
C {lab_pin.sym} 4160 600 0 0 {name=l134 lab=VSS}
T {unit} 4180 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4320 600 0 0 {name=M34 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 570 0 0 {name=l135 lab=D3}
C {lab_pin.sym} 4340 630 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 4300 600 0 0 {name=l137 lab=VG}
C {lab_pin.sym} 4340 600 0 0 {name=l138 lab=VSS}
T {unit} 4360 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 600 0 0 {name=M35 L=3 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 570 0 0 {name=l139 lab=D3}
C {lab_pin.sym} 4520 630 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 4480 600 0 0 {name=l141 lab=VG}
C {lab_pin.sym} 4520 600 0 0 {name=l142 lab=VSS}
T {unit} 4540 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 400 0 0 {name=MC3 L=0.5 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 370 0 0 {name=l143 lab=SHIELD}
C {lab_pin.sym} 3620 430 0 0 {name=l144 lab=D3}
C {lab_pin.sym} 3580 400 0 0 {name=l145 lab=G3}
C {lab_pin.sym} 3620 400 0 0 {name=l146 lab=VSS}
T {gate 1.12 V at 37.8 uA at ss, 0 C, with 26 fF of drain} 3640 440 0 0 0.15 0.15 {}
T {Cascode shield} 4800 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 400 0 0 {name=MSH L=0.5 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 370 0 0 {name=l169 lab=SINK}
C {lab_pin.sym} 4820 430 0 0 {name=l170 lab=SHIELD}
C {lab_pin.sym} 4780 400 0 0 {name=l171 lab=SHG}
C {lab_pin.sym} 4820 400 0 0 {name=l172 lab=VSS}
T {one for all four segments, a cascode's width, since the shield gate now has a volt of drive to spare} 4840 440 0 0 0.15 0.15 {}
T {The shield gate sits at WK, so the cascode drains stay near WK less one gate voltage whatever SINK does.} 4800 500 0 0 0.15 0.15 {}
T {A cascode drain taken above about 3 V adds impact-ionization body current to the sink current in} 4800 520 0 0 0.15 0.15 {}
T {whichever phase holds SINK high (0.2% at 3.5 V), and rotation cannot cancel that. The shield also} 4800 540 0 0 0.15 0.15 {}
T {stops the drains stepping with SINK at each phase edge and cuts the cascodes off SINK in sleep.} 4800 560 0 0 0.15 0.15 {}
T {Buffer load cascodes} 300 -2100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1900 0 0 {name=MCA L=0.5 W=48 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -1930 0 0 {name=lMCAt lab=BA}
C {lab_pin.sym} 280 -1900 0 0 {name=lMCAg lab=VCAS}
C {lab_pin.sym} 320 -1870 0 0 {name=lMCAs lab=XA}
C {lab_pin.sym} 320 -1900 0 0 {name=lMCAb lab=VSS}
T {holds XA and XB alike, so the offset at code 63 falls to about 1 mV} 340 -1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1900 0 0 {name=MCB L=0.5 W=48 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -1930 0 0 {name=lMCBt lab=OUT}
C {lab_pin.sym} 580 -1900 0 0 {name=lMCBg lab=VCAS}
C {lab_pin.sym} 620 -1870 0 0 {name=lMCBs lab=XB}
C {lab_pin.sym} 620 -1900 0 0 {name=lMCBb lab=VSS}
T {as MCA} 640 -1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1900 0 0 {name=MPC L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -1930 0 0 {name=lMPCt lab=VDD}
C {lab_pin.sym} 880 -1900 0 0 {name=lMPCg lab=PB}
C {lab_pin.sym} 920 -1870 0 0 {name=lMPCs lab=VCAS}
C {lab_pin.sym} 920 -1900 0 0 {name=lMPCb lab=VDD}
T {copy of MPB} 940 -1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1900 0 0 {name=MNC L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -1930 0 0 {name=lMNCt lab=VCAS}
C {lab_pin.sym} 1180 -1900 0 0 {name=lMNCg lab=VCAS}
C {lab_pin.sym} 1220 -1870 0 0 {name=lMNCs lab=VSS}
C {lab_pin.sym} 1220 -1900 0 0 {name=lMNCb lab=VSS}
T {cascode bias diode} 1240 -1860 0 0 0.15 0.15 {}
T {Hold timer} 1500 -2100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1900 0 0 {name=MTN L=3 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -1930 0 0 {name=lMTNt lab=TN}
C {lab_pin.sym} 1480 -1900 0 0 {name=lMTNg lab=VG}
C {lab_pin.sym} 1520 -1870 0 0 {name=lMTNs lab=VSS}
C {lab_pin.sym} 1520 -1900 0 0 {name=lMTNb lab=VSS}
T {a quarter unit, IDAC/4} 1540 -1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1900 0 0 {name=MTP L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -1930 0 0 {name=lMTPt lab=WK}
C {lab_pin.sym} 1780 -1900 0 0 {name=lMTPg lab=TN}
C {lab_pin.sym} 1820 -1870 0 0 {name=lMTPs lab=TN}
C {lab_pin.sym} 1820 -1900 0 0 {name=lMTPb lab=WK}
T {off in sleep} 1840 -1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1900 0 0 {name=MTQ L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -1930 0 0 {name=lMTQt lab=WK}
C {lab_pin.sym} 2080 -1900 0 0 {name=lMTQg lab=TN}
C {lab_pin.sym} 2120 -1870 0 0 {name=lMTQs lab=WKD}
C {lab_pin.sym} 2120 -1900 0 0 {name=lMTQb lab=WK}
T {the ramp speeds up with the code} 2140 -1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1700 0 0 {name=MV3P L=0.5 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -1730 0 0 {name=lMV3Pt lab=VDD}
C {lab_pin.sym} 1480 -1700 0 0 {name=lMV3Pg lab=N1}
C {lab_pin.sym} 1520 -1670 0 0 {name=lMV3Ps lab=N2}
C {lab_pin.sym} 1520 -1700 0 0 {name=lMV3Pb lab=VDD}
T {two more gains square the edge, long against standby leakage} 1540 -1660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1700 0 0 {name=MV3N L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -1730 0 0 {name=lMV3Nt lab=N2}
C {lab_pin.sym} 1780 -1700 0 0 {name=lMV3Ng lab=N1}
C {lab_pin.sym} 1820 -1670 0 0 {name=lMV3Ns lab=VSS}
C {lab_pin.sym} 1820 -1700 0 0 {name=lMV3Nb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1700 0 0 {name=MV4P L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -1730 0 0 {name=lMV4Pt lab=VDD}
C {lab_pin.sym} 2080 -1700 0 0 {name=lMV4Pg lab=N2}
C {lab_pin.sym} 2120 -1670 0 0 {name=lMV4Ps lab=WKDB}
C {lab_pin.sym} 2120 -1700 0 0 {name=lMV4Pb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -1700 0 0 {name=MV4N L=0.5 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -1730 0 0 {name=lMV4Nt lab=WKDB}
C {lab_pin.sym} 2380 -1700 0 0 {name=lMV4Ng lab=N2}
C {lab_pin.sym} 2420 -1670 0 0 {name=lMV4Ns lab=VSS}
C {lab_pin.sym} 2420 -1700 0 0 {name=lMV4Nb lab=VSS}
T {Antenna diode} 3000 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 3000 -1200 0 0 {name=DA model=diode_pw2nd_05v5 area=2.25 perim=6 spiceprefix=X}
C {lab_pin.sym} 3000 -1230 0 0 {name=lda1 lab=WKB}
C {lab_pin.sym} 3000 -1170 0 0 {name=lda2 lab=VSS}
T {WKB reaches MND and MH2 on a long met3 track} 3040 -1160 0 0 0.15 0.15 {}
