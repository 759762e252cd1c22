v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ona_bridge.sch  H-bridge switches and sink clamp} -400 -420 0 0 0.3 0.3 {}
T {Cathodic pair} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPC L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VSTIM}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=E2}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=GPC}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSTIM}
T {10 um, 0.1 V at 151 uA with 4.5 V of gate drive; E2 on the shared drain} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MS1 L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=E1}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=SINK}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=GS1}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {8 um, drop under 0.1 V with SINK near 2.3 V} 340 40 0 0 0.15 0.15 {}
T {Anodic pair} 600 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MNA L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=E1}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=GNA}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {3 um, only 37.8 uA from VDD} 640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=MS2 L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=E2}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=SINK}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=GS2}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {same as MS1} 940 40 0 0 0.15 0.15 {}
T {Sink clamp} 1200 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MD L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VSTIM}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=SINK}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=MDH}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {follower from SHC, so SINK waits near 2 V between phases} 1240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=MPH L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l17a lab=SHC}
C {lab_pin.sym} 1520 30 0 0 {name=l18a lab=MDH}
C {lab_pin.sym} 1480 0 0 0 {name=l19a lab=GMD}
C {lab_pin.sym} 1520 0 0 0 {name=l20a lab=VSTIM}
T {clamp gate to SHC between phases, a few ns} 1540 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=MNH L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l17b lab=MDH}
C {lab_pin.sym} 1820 30 0 0 {name=l18b lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l19b lab=GMD}
C {lab_pin.sym} 1820 0 0 0 {name=l20b lab=VSS}
T {clamp gate to VSS for the whole phase} 1840 40 0 0 0.15 0.15 {}
T {Between phases the sink current flows from VSTIM through MD. SINK then sits one gate voltage below} 1200 100 0 0 0.15 0.15 {}
T {SHC, near the shield's own level, so SHIELD holds still at each edge. In a phase MD's gate is at VSS,} 1200 120 0 0 0.15 0.15 {}
T {because at low codes the anodic SINK lies below the clamp level.} 1200 140 0 0 0.15 0.15 {}
T {Wire estimates} 0 300 0 0 0.3 0.3 {}
C {capa.sym} 0 450 0 0 {name=Cw_E1 value=50f m=1}
C {lab_pin.sym} 0 420 0 0 {name=l21 lab=E1}
C {lab_pin.sym} 0 480 0 0 {name=l22 lab=VSS}
T {pad route} 20 450 0 0 0.15 0.15 {}
C {capa.sym} 200 450 0 0 {name=Cw_E2 value=50f m=1}
C {lab_pin.sym} 200 420 0 0 {name=l23 lab=E2}
C {lab_pin.sym} 200 480 0 0 {name=l24 lab=VSS}
T {pad route} 220 450 0 0 0.15 0.15 {}
C {capa.sym} 400 450 0 0 {name=Cw_SINK value=30f m=1}
C {lab_pin.sym} 400 420 0 0 {name=l25 lab=SINK}
C {lab_pin.sym} 400 480 0 0 {name=l26 lab=VSS}
T {core to bridge} 420 450 0 0 0.15 0.15 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSTIM}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=E1}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=E2}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=SINK}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=GPC}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=GNA}
C {ipin.sym} -400 20 0 0 {name=p9 lab=GS1}
C {ipin.sym} -400 60 0 0 {name=p10 lab=GS2}
C {ipin.sym} -400 100 0 0 {name=p11 lab=SHC}
C {ipin.sym} -400 140 0 0 {name=p12 lab=GMD}
