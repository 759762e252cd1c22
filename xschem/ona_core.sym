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
L 4 80 -20 80 480 {}
L 4 80 480 -80 480 {}
L 4 -80 480 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IDAC dir=in}
L 4 -100 40 -80 40 {}
T {IDAC} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=IBN dir=in}
L 4 -100 60 -80 60 {}
T {IBN} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=IB0 dir=in}
L 4 -100 80 -80 80 {}
T {IB0} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=IB1 dir=in}
L 4 -100 100 -80 100 {}
T {IB1} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=IB2 dir=in}
L 4 -100 120 -80 120 {}
T {IB2} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=IB3 dir=in}
L 4 -100 140 -80 140 {}
T {IB3} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=WK dir=in}
L 4 -100 160 -80 160 {}
T {WK} -75 155 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=WKB dir=in}
L 4 -100 180 -80 180 {}
T {WKB} -75 175 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=EN0 dir=in}
L 4 -100 200 -80 200 {}
T {EN0} -75 195 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=EN1 dir=in}
L 4 -100 220 -80 220 {}
T {EN1} -75 215 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=EN2 dir=in}
L 4 -100 240 -80 240 {}
T {EN2} -75 235 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=EN3 dir=in}
L 4 -100 260 -80 260 {}
T {EN3} -75 255 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=ENB0 dir=in}
L 4 -100 280 -80 280 {}
T {ENB0} -75 275 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=ENB1 dir=in}
L 4 -100 300 -80 300 {}
T {ENB1} -75 295 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=ENB2 dir=in}
L 4 -100 320 -80 320 {}
T {ENB2} -75 315 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=ENB3 dir=in}
L 4 -100 340 -80 340 {}
T {ENB3} -75 335 0 0 0.15 0.15 {}
B 5 -102.5 357.5 -97.5 362.5 {name=SINK dir=inout}
L 4 -100 360 -80 360 {}
T {SINK} -75 355 0 0 0.15 0.15 {}
B 5 -102.5 377.5 -97.5 382.5 {name=G0 dir=out}
L 4 -100 380 -80 380 {}
T {G0} -75 375 0 0 0.15 0.15 {}
B 5 -102.5 397.5 -97.5 402.5 {name=G1 dir=out}
L 4 -100 400 -80 400 {}
T {G1} -75 395 0 0 0.15 0.15 {}
B 5 -102.5 417.5 -97.5 422.5 {name=G2 dir=out}
L 4 -100 420 -80 420 {}
T {G2} -75 415 0 0 0.15 0.15 {}
B 5 -102.5 437.5 -97.5 442.5 {name=G3 dir=out}
L 4 -100 440 -80 440 {}
T {G3} -75 435 0 0 0.15 0.15 {}
B 5 -102.5 457.5 -97.5 462.5 {name=SHG dir=in}
L 4 -100 460 -80 460 {}
T {SHG} -75 455 0 0 0.15 0.15 {}
T {@symname} 0 485 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -45 0 0 0.2 0.2 {hcenter=true}
