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
L 4 80 -20 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IREF dir=inout}
L 4 -100 40 -80 40 {}
T {IREF} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=WK dir=in}
L 4 -100 60 -80 60 {}
T {WK} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=WKB dir=in}
L 4 -100 80 -80 80 {}
T {WKB} -75 75 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=VBPC dir=out}
L 4 80 0 100 0 {}
T {VBPC} 75 -5 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=IBN dir=out}
L 4 80 20 100 20 {}
T {IBN} 75 15 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=IB0 dir=out}
L 4 80 40 100 40 {}
T {IB0} 75 35 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=IB1 dir=out}
L 4 80 60 100 60 {}
T {IB1} 75 55 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=IB2 dir=out}
L 4 80 80 100 80 {}
T {IB2} 75 75 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=IB3 dir=out}
L 4 80 100 100 100 {}
T {IB3} 75 95 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=IBC dir=out}
L 4 80 120 100 120 {}
T {IBC} 75 115 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=IBS dir=out}
L 4 80 140 100 140 {}
T {IBS} 75 135 0 1 0.15 0.15 {}
T {@symname} 0 190 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
