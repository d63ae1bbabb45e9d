v {xschem version=3.4.7 file_version=1.2
* N=5 is given twice. the template sets the default of every instance, and the
* @N=5 token prints it on the .subckt line when this cell is netlisted as the
* top level, where xschem writes the pins only. extra=N keeps the template copy
* off the hierarchical .subckt line, which already gets the token.
}
G {}
K {type=subcircuit
format="@name @pinlist @N=5 @symname N=@N"
extra=N
template="name=x1 N=5"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 50 {}
L 4 -80 50 80 50 {}
L 4 -80 -70 -80 50 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 -100 30 -80 30 {}
L 4 80 -10 100 -10 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=CP dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=CN dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=LOP dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=LON dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=IFP dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=IFN dir=out}
B 5 -102.5 27.5 -97.5 32.5 {name=VLOB dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=VSS dir=inout}
T {CP} -75 -56 0 0 0.2 0.2 {}
T {CN} -75 -36 0 0 0.2 0.2 {}
T {LOP} -75 -16 0 0 0.2 0.2 {}
T {LON} -75 4 0 0 0.2 0.2 {}
T {IFP} 75 -56 0 1 0.2 0.2 {}
T {IFN} 75 -36 0 1 0.2 0.2 {}
T {VLOB} -75 24 0 0 0.2 0.2 {}
T {VSS} 75 -16 0 1 0.2 0.2 {}
T {@symname} 0 55 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -85 0 0 0.2 0.2 {}
T {N=@N} 0 75 0 0 0.2 0.2 {hcenter=true layer=13}
