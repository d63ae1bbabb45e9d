v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fixed sink on the subcell B tail, 284 uA:
about 17 % of seven units, so outer mid-code sits at 1/sqrt(2)} -300 140 0 0 0.3 0.3 {}
T {a unit tail's device, emitter resistor 25 % smaller} -300 330 0 0 0.3 0.3 {}
N 150 190 150 230 {}
N 90 260 110 260 {}
N 150 260 230 260 {}
N 150 290 150 350 {}
N 150 410 150 430 {}
C {sg13g2_pr/npn13G2.sym} 130 260 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 150 190 0 0 {name=l1
sig_type=std_logic
lab=OUT}
C {lab_pin.sym} 90 260 0 0 {name=l2
sig_type=std_logic
lab=VBT}
C {lab_pin.sym} 230 260 0 1 {name=l3
sig_type=std_logic
lab=VSS}
C {sg13g2_pr/rppd.sym} 150 380 0 0 {name=R1
w=1u
l=0.94u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 150 320 0 0 {name=l4
sig_type=std_logic
lab=E}
C {lab_pin.sym} 150 430 0 0 {name=l5
sig_type=std_logic
lab=VSS}
C {iopin.sym} -260 -40 0 0 {name=p1
lab=OUT}
C {ipin.sym} -260 -10 0 0 {name=p2
lab=VBT}
C {iopin.sym} -260 20 0 0 {name=p3
lab=VSS}
