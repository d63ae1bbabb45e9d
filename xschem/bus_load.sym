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
L 4 80 -60 80 40 {}
L 4 -80 40 80 40 {}
L 4 -80 -60 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
B 5 97.5 -42.5 102.5 -37.5 {name=IFP dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=IFN dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=VCC dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {IFP} 75 -46 0 1 0.2 0.2 {}
T {IFN} 75 -26 0 1 0.2 0.2 {}
T {VCC} 75 -6 0 1 0.2 0.2 {}
T {VSS} 75 14 0 1 0.2 0.2 {}
T {@symname} 0 45 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -75 0 0 0.2 0.2 {}
