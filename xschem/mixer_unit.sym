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
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 -100 0 -80 0 {}
L 4 80 20 100 20 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RFP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=RFN dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=CP dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=CN dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=TAIL dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBT dir=in}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {RFP} -75 -46 0 0 0.2 0.2 {}
T {RFN} -75 -26 0 0 0.2 0.2 {}
T {CP} 75 -46 0 1 0.2 0.2 {}
T {CN} 75 -26 0 1 0.2 0.2 {}
T {TAIL} 75 -6 0 1 0.2 0.2 {}
T {VBT} -75 -6 0 0 0.2 0.2 {}
T {VSS} 75 14 0 1 0.2 0.2 {}
T {@symname} 0 45 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -75 0 0 0.2 0.2 {}
