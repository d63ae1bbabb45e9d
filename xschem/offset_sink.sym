v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 -100 0 -80 0 {}
L 4 80 20 100 20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBT dir=in}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {OUT} 75 -26 0 1 0.2 0.2 {}
T {VBT} -75 -6 0 0 0.2 0.2 {}
T {VSS} 75 14 0 1 0.2 0.2 {}
T {@symname} 0 45 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -55 0 0 0.2 0.2 {}
