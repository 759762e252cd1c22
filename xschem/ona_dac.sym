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
L 4 80 -20 80 240 {}
L 4 80 240 -80 240 {}
L 4 -80 240 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VBP dir=in}
L 4 -100 40 -80 40 {}
T {VBP} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VBPC dir=in}
L 4 -100 60 -80 60 {}
T {VBPC} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=DB0 dir=in}
L 4 -100 80 -80 80 {}
T {DB0} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=DB1 dir=in}
L 4 -100 100 -80 100 {}
T {DB1} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=DB2 dir=in}
L 4 -100 120 -80 120 {}
T {DB2} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=DB3 dir=in}
L 4 -100 140 -80 140 {}
T {DB3} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=DB4 dir=in}
L 4 -100 160 -80 160 {}
T {DB4} -75 155 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=DB5 dir=in}
L 4 -100 180 -80 180 {}
T {DB5} -75 175 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=IOUT dir=out}
L 4 80 0 100 0 {}
T {IOUT} 75 -5 0 1 0.15 0.15 {}
T {@symname} 0 250 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
