v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 700 {}
L 4 80 700 -80 700 {}
L 4 -80 700 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=WAKE dir=in}
L 4 -100 40 -80 40 {}
T {WAKE} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=CATH dir=in}
L 4 -100 60 -80 60 {}
T {CATH} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ANOD dir=in}
L 4 -100 80 -80 80 {}
T {ANOD} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=SEG0 dir=in}
L 4 -100 100 -80 100 {}
T {SEG0} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=SEG1 dir=in}
L 4 -100 120 -80 120 {}
T {SEG1} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=SEG2 dir=in}
L 4 -100 140 -80 140 {}
T {SEG2} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=SEG3 dir=in}
L 4 -100 160 -80 160 {}
T {SEG3} -75 155 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=CODE0 dir=in}
L 4 -100 180 -80 180 {}
T {CODE0} -75 175 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=CODE1 dir=in}
L 4 -100 200 -80 200 {}
T {CODE1} -75 195 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=CODE2 dir=in}
L 4 -100 220 -80 220 {}
T {CODE2} -75 215 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=CODE3 dir=in}
L 4 -100 240 -80 240 {}
T {CODE3} -75 235 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=CODE4 dir=in}
L 4 -100 260 -80 260 {}
T {CODE4} -75 255 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=CODE5 dir=in}
L 4 -100 280 -80 280 {}
T {CODE5} -75 275 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=WK dir=out}
L 4 -100 300 -80 300 {}
T {WK} -75 295 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=WKB dir=out}
L 4 -100 320 -80 320 {}
T {WKB} -75 315 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=EN0 dir=out}
L 4 -100 340 -80 340 {}
T {EN0} -75 335 0 0 0.15 0.15 {}
B 5 -102.5 357.5 -97.5 362.5 {name=EN1 dir=out}
L 4 -100 360 -80 360 {}
T {EN1} -75 355 0 0 0.15 0.15 {}
B 5 -102.5 377.5 -97.5 382.5 {name=EN2 dir=out}
L 4 -100 380 -80 380 {}
T {EN2} -75 375 0 0 0.15 0.15 {}
B 5 -102.5 397.5 -97.5 402.5 {name=EN3 dir=out}
L 4 -100 400 -80 400 {}
T {EN3} -75 395 0 0 0.15 0.15 {}
B 5 -102.5 417.5 -97.5 422.5 {name=ENB0 dir=out}
L 4 -100 420 -80 420 {}
T {ENB0} -75 415 0 0 0.15 0.15 {}
B 5 -102.5 437.5 -97.5 442.5 {name=ENB1 dir=out}
L 4 -100 440 -80 440 {}
T {ENB1} -75 435 0 0 0.15 0.15 {}
B 5 -102.5 457.5 -97.5 462.5 {name=ENB2 dir=out}
L 4 -100 460 -80 460 {}
T {ENB2} -75 455 0 0 0.15 0.15 {}
B 5 -102.5 477.5 -97.5 482.5 {name=ENB3 dir=out}
L 4 -100 480 -80 480 {}
T {ENB3} -75 475 0 0 0.15 0.15 {}
B 5 -102.5 497.5 -97.5 502.5 {name=DB0 dir=out}
L 4 -100 500 -80 500 {}
T {DB0} -75 495 0 0 0.15 0.15 {}
B 5 -102.5 517.5 -97.5 522.5 {name=DB1 dir=out}
L 4 -100 520 -80 520 {}
T {DB1} -75 515 0 0 0.15 0.15 {}
B 5 -102.5 537.5 -97.5 542.5 {name=DB2 dir=out}
L 4 -100 540 -80 540 {}
T {DB2} -75 535 0 0 0.15 0.15 {}
B 5 -102.5 557.5 -97.5 562.5 {name=DB3 dir=out}
L 4 -100 560 -80 560 {}
T {DB3} -75 555 0 0 0.15 0.15 {}
B 5 -102.5 577.5 -97.5 582.5 {name=DB4 dir=out}
L 4 -100 580 -80 580 {}
T {DB4} -75 575 0 0 0.15 0.15 {}
B 5 -102.5 597.5 -97.5 602.5 {name=DB5 dir=out}
L 4 -100 600 -80 600 {}
T {DB5} -75 595 0 0 0.15 0.15 {}
B 5 -102.5 617.5 -97.5 622.5 {name=MDG dir=out}
L 4 -100 620 -80 620 {}
T {MDG} -75 615 0 0 0.15 0.15 {}
B 5 -102.5 637.5 -97.5 642.5 {name=CP dir=out}
L 4 -100 640 -80 640 {}
T {CP} -75 635 0 0 0.15 0.15 {}
B 5 -102.5 657.5 -97.5 662.5 {name=AP dir=out}
L 4 -100 660 -80 660 {}
T {AP} -75 655 0 0 0.15 0.15 {}
T {@symname} 0 705 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -45 0 0 0.2 0.2 {hcenter=true}
