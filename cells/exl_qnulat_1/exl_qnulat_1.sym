v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=D dir=in}
T {D} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=GATE dir=in}
T {GATE} -75 14 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=Q dir=out}
T {Q} 75 -26 0 1 0.2 0.2 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
T {VDD} 0 -55 0 0 0.2 0.2 {hcenter=true}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSS} 0 43 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -72 0 0 0.2 0.2 {}
