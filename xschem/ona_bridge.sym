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
B 5 -102.5 17.5 -97.5 22.5 {name=VSTIM dir=inout}
L 4 -100 20 -80 20 {}
T {VSTIM} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
L 4 -100 40 -80 40 {}
T {VSS} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=E1 dir=inout}
L 4 -100 60 -80 60 {}
T {E1} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=E2 dir=inout}
L 4 -100 80 -80 80 {}
T {E2} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=SINK dir=inout}
L 4 -100 100 -80 100 {}
T {SINK} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=GPC dir=in}
L 4 -100 120 -80 120 {}
T {GPC} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=GNA dir=in}
L 4 -100 140 -80 140 {}
T {GNA} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=GS1 dir=in}
L 4 -100 160 -80 160 {}
T {GS1} -75 155 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=GS2 dir=in}
L 4 -100 180 -80 180 {}
T {GS2} -75 175 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=SHC dir=in}
L 4 -100 200 -80 200 {}
T {SHC} -75 195 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=GMD dir=in}
L 4 -100 220 -80 220 {}
T {GMD} -75 215 0 0 0.15 0.15 {}
T {@symname} 0 245 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -45 0 0 0.2 0.2 {hcenter=true}
