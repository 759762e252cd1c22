v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ona_core.sch  Sink segments with their four op-amps} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -340 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=IDAC}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=IBN}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=IB0}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=IB1}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=IB2}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=IB3}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=WK}
C {ipin.sym} -400 20 0 0 {name=p9 lab=WKB}
C {ipin.sym} -400 60 0 0 {name=p10 lab=EN0}
C {ipin.sym} -400 100 0 0 {name=p11 lab=EN1}
C {ipin.sym} -400 140 0 0 {name=p12 lab=EN2}
C {ipin.sym} -400 180 0 0 {name=p13 lab=EN3}
C {ipin.sym} -400 220 0 0 {name=p14 lab=ENB0}
C {ipin.sym} -400 260 0 0 {name=p15 lab=ENB1}
C {ipin.sym} -400 300 0 0 {name=p16 lab=ENB2}
C {ipin.sym} -400 340 0 0 {name=p17 lab=ENB3}
C {iopin.sym} -400 380 0 0 {name=p18 lab=SINK}
C {opin.sym} -400 420 0 0 {name=p19 lab=G0}
C {opin.sym} -400 460 0 0 {name=p20 lab=G1}
C {opin.sym} -400 500 0 0 {name=p21 lab=G2}
C {opin.sym} -400 540 0 0 {name=p22 lab=G3}
C {ipin.sym} -400 580 0 0 {name=p23 lab=SHG}
T {Mirror array, cascodes and shield} 0 -380 0 0 0.3 0.3 {}
C {xschem/ona_sink.sym} 200 -300 0 0 {name=xsink}
C {lab_pin.sym} 100 -300 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 100 -280 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 100 -260 0 0 {name=l3 lab=IDAC}
C {lab_pin.sym} 100 -240 0 0 {name=l4 lab=IBN}
C {lab_pin.sym} 100 -220 0 0 {name=l5 lab=WK}
C {lab_pin.sym} 100 -200 0 0 {name=l6 lab=WKB}
C {lab_pin.sym} 100 -180 0 0 {name=l7 lab=VREFD}
C {lab_pin.sym} 100 -160 0 0 {name=l8 lab=D0}
C {lab_pin.sym} 100 -140 0 0 {name=l9 lab=D1}
C {lab_pin.sym} 100 -120 0 0 {name=l10 lab=D2}
C {lab_pin.sym} 100 -100 0 0 {name=l11 lab=D3}
C {lab_pin.sym} 100 -80 0 0 {name=l12 lab=G0}
C {lab_pin.sym} 100 -60 0 0 {name=l13 lab=G1}
C {lab_pin.sym} 100 -40 0 0 {name=l14 lab=G2}
C {lab_pin.sym} 100 -20 0 0 {name=l15 lab=G3}
C {lab_pin.sym} 100 0 0 0 {name=l16 lab=SINK}
C {lab_pin.sym} 100 20 0 0 {name=l17 lab=SHG}
T {Regulation op-amps, segment drain against the reference drain} 600 -380 0 0 0.3 0.3 {}
C {xschem/ona_ota.sym} 800 -300 0 0 {name=xota0}
C {lab_pin.sym} 700 -300 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 700 -280 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 700 -260 0 0 {name=l20 lab=D0}
C {lab_pin.sym} 700 -240 0 0 {name=l21 lab=VREFD}
C {lab_pin.sym} 700 -220 0 0 {name=l22 lab=G0}
C {lab_pin.sym} 700 -200 0 0 {name=l23 lab=IB0}
C {lab_pin.sym} 700 -180 0 0 {name=l24 lab=EN0}
C {lab_pin.sym} 700 -160 0 0 {name=l25 lab=ENB0}
C {xschem/ona_ota.sym} 800 -60 0 0 {name=xota1}
C {lab_pin.sym} 700 -60 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 700 -40 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 700 -20 0 0 {name=l28 lab=D1}
C {lab_pin.sym} 700 0 0 0 {name=l29 lab=VREFD}
C {lab_pin.sym} 700 20 0 0 {name=l30 lab=G1}
C {lab_pin.sym} 700 40 0 0 {name=l31 lab=IB1}
C {lab_pin.sym} 700 60 0 0 {name=l32 lab=EN1}
C {lab_pin.sym} 700 80 0 0 {name=l33 lab=ENB1}
C {xschem/ona_ota.sym} 800 180 0 0 {name=xota2}
C {lab_pin.sym} 700 180 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 700 200 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 700 220 0 0 {name=l36 lab=D2}
C {lab_pin.sym} 700 240 0 0 {name=l37 lab=VREFD}
C {lab_pin.sym} 700 260 0 0 {name=l38 lab=G2}
C {lab_pin.sym} 700 280 0 0 {name=l39 lab=IB2}
C {lab_pin.sym} 700 300 0 0 {name=l40 lab=EN2}
C {lab_pin.sym} 700 320 0 0 {name=l41 lab=ENB2}
C {xschem/ona_ota.sym} 800 420 0 0 {name=xota3}
C {lab_pin.sym} 700 420 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 700 440 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 700 460 0 0 {name=l44 lab=D3}
C {lab_pin.sym} 700 480 0 0 {name=l45 lab=VREFD}
C {lab_pin.sym} 700 500 0 0 {name=l46 lab=G3}
C {lab_pin.sym} 700 520 0 0 {name=l47 lab=IB3}
C {lab_pin.sym} 700 540 0 0 {name=l48 lab=EN3}
C {lab_pin.sym} 700 560 0 0 {name=l49 lab=ENB3}
